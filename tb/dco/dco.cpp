#include "dco.hpp"

#include <filesystem>
#include <future>
#include <iostream>
#include <string>
#include <vector>

using namespace bench;

int main(int argc, char** argv)
{
    const CpuReport cpu;
    bool all_fine = false;
    bool wire2 = true;
    try {
        for (int k = 1; k < argc; ++k) {
            const std::string word = argv[k];
            if (word == "--all-fine")
                all_fine = true;
            else if (word == "--no-wire2")
                wire2 = false;
            else
                throw Failure("unknown argument " + word + " (--all-fine, --no-wire2)");
        }
        const auto since = std::filesystem::file_time_type::clock::now();
        const Corner corner = read_corner();
        write_spiceinit(corner);
        const Corner doubled = wire2 ? with_wire(corner, 2.0) : corner;

        // band tables at the corner's wire scale and at twice it, one deck each side by side, so
        // the bench keeps to two simulations at a time. both are sized from the ends at the
        // corner's own scale, which the doubled wire moves by less than 0.1 %
        const DcoEnds ends = measure_dco_ends(corner);
        std::future<DcoBands> doubled_run;
        if (wire2)
            doubled_run = std::async(std::launch::async, [&] { return measure_dco_bands(doubled, ends, 1); });
        const DcoBands bands = measure_dco_bands(corner, ends, wire2 ? 1 : 2);
        const DcoBands bands_wire2 = wire2 ? doubled_run.get() : DcoBands{};

        for (const auto& point : bands.points)
            std::cout << "# band " << point.band << " fine " << point.fine << ": " << point.frequency / 1e9
                      << " GHz\n";
        print("f_min_ghz", bands.f_min / 1e9);
        print("f_max_ghz", bands.f_max / 1e9);
        print("overlap_pct", bands.overlap_pct);
        print("overlap_worst_band", bands.overlap_band);
        print("bands_seconds", bands.seconds);

        if (wire2) {
            for (const auto& point : bands_wire2.points)
                std::cout << "# wire 2, band " << point.band << " fine " << point.fine << ": "
                          << point.frequency / 1e9 << " GHz\n";
            print("f_min_wire2_ghz", bands_wire2.f_min / 1e9);
            print("f_max_wire2_ghz", bands_wire2.f_max / 1e9);
            print("overlap_wire2_pct", bands_wire2.overlap_pct);
            print("overlap_wire2_worst_band", bands_wire2.overlap_band);
            print("bands_wire2_seconds", bands_wire2.seconds);
        }

        const DcoFine fine = measure_dco_fine(corner, bands);
        for (const auto& point : fine.points)
            std::cout << "# band " << point.band << " fine " << point.fine << ": " << point.frequency / 1e9
                      << " GHz\n";
        print("band_8ghz", fine.band);
        print("fine_8ghz", fine.fine);
        print("f_8ghz_ghz", fine.at_target.frequency / 1e9);
        print("band_step_codes", fine.band_step_codes);
        print("fine_dnl_lsb", fine.dnl_lsb);
        print("fine_table_fit_lsb", fine.table_fit_lsb);
        print("kfine_mhz", fine.kfine / 1e6);
        print("dco_power_mw", fine.at_target.power * 1e3);
        print("fine_seconds", fine.seconds);

        // every fine code instead of the phase noise, a check of the carry method that sign-off does not run
        if (all_fine) {
            const DcoFineSweep sweep = measure_dco_fine_all(corner, bands, fine);
            for (const auto& point : sweep.points)
                std::cout << "# band " << point.band << " fine " << point.fine << ": " << point.frequency / 1e9
                          << " GHz\n";
            print("all_fine_dnl_lsb", sweep.dnl_lsb);
            print("all_fine_dnl_code", sweep.dnl_code);
            print("all_fine_table_miss_lsb", sweep.table_miss_lsb);
            print("all_fine_seconds", sweep.seconds);
            return 0;
        }

        const DcoNoise noise = measure_dco_noise(corner, fine);
        for (int i = 0; i < noise.kicks; ++i)
            std::cout << "# kick " << i << " node " << noise.isf_node[i] + 1 << " phase " << noise.isf_phase[i]
                      << ": " << noise.isf[i] << " rad/C\n";
        print("l100khz_dbc", noise.dbc(1e5));
        print("l1mhz_dbc", noise.dbc(1e6));
        print("flicker_corner_mhz", noise.corner_frequency / 1e6);
        print("noise_seconds", noise.seconds);

        const DeckWork work = deck_work(wire2 ? std::vector{corner.dir, doubled.dir} : std::vector{corner.dir}, since);
        std::cout << "# ngspice work: " << work.decks << " decks, " << work.points << " time points, "
                  << work.iterations << " Newton iterations\n";
    } catch (const std::exception& error) {
        std::cerr << "dco: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
