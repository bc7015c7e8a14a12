#include "dtc.hpp"

#include <chrono>
#include <future>
#include <iostream>
#include <map>
#include <string>

namespace {

using bench::print;

// the tdc step that measure_tdc gives in the loop bench at each corner, beside which the lsb is printed
const std::map<std::string, double> tdc_step = {{"tt", 6.27e-12}, {"ss", 8.02e-12}, {"ff", 5.33e-12}};

double seconds_since(std::chrono::steady_clock::time_point start)
{
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

}

int main(int argc, char** argv)
{
    const bench::CpuReport cpu;
    try {
        bool wire2 = true;
        for (int k = 1; k < argc; ++k) {
            if (std::string(argv[k]) != "--no-wire2")
                throw bench::Failure(std::string("unknown argument ") + argv[k] + " (--no-wire2)");
            wire2 = false;
        }
        const auto start = std::chrono::steady_clock::now();
        const bench::Corner corner = bench::read_corner();
        bench::write_spiceinit(corner);

        // the curve at twice the wire scale runs beside the corner's own curve, noise and power
        std::future<bench::DtcFigures> doubled;
        if (wire2) {
            const bench::Corner scaled = bench::with_wire(corner, 2.0);
            doubled = std::async(std::launch::async, [scaled] {
                return bench::measure_dtc_curve(scaled, "dtc", nullptr);
            });
        }
        std::vector<bench::NodeNoise> nodes;
        const bench::DtcFigures own = bench::measure_dtc_curve(corner, "dtc", &nodes);
        std::cout << "# wire = " << corner.wire << ", seed of the threshold offsets fixed in the bench\n";
        std::cout << bench::describe(own);
        for (const auto& node : nodes)
            std::cout << "#   noise " << node.net << ": crossing " << node.crossing * 1e12 << " ps, "
                      << node.current * 1e6 << " uA, white " << node.white * 1e15 << " fs, flicker "
                      << node.flicker * 1e15 << " fs\n";

        print("range_ps", own.range * 1e12);
        print("lsb_ps", own.lsb * 1e12);
        print("monotonic", own.monotonic ? 1 : 0);
        print("noise_fs", own.noise * 1e15);
        print("dnl_max_lsb", own.dnl_max);
        print("inl_max_lsb", own.inl_max);
        print("bow_line_ps", own.bow_line * 1e12);
        print("bow_parabola_ps", own.bow_parabola * 1e12);
        print("power_mw", own.power * 1e3);
        print("delay_code0_ps", own.delay.front() * 1e12);
        print("smallest_step_ps", own.smallest_step * 1e12);
        print("instances", bench::dtc_instances(corner));
        const auto step = tdc_step.find(corner.name);
        if (step != tdc_step.end()) {
            std::cout << "# lsb over the loop bench's tdc step at " << corner.name << ": "
                      << own.lsb * 1e12 << " ps / " << step->second * 1e12 << " ps\n";
            print("lsb_over_tdc_step", own.lsb / step->second);
        } else {
            std::cout << "# no tdc step of the loop bench at corner " << corner.name << ", no ratio printed\n";
        }

        if (wire2) {
            const bench::DtcFigures scaled = doubled.get();
            std::cout << "# wire = 2\n" << bench::describe(scaled);
            print("range_wire2_ps", scaled.range * 1e12);
            print("lsb_wire2_ps", scaled.lsb * 1e12);
            print("monotonic_wire2", scaled.monotonic ? 1 : 0);
            print("smallest_step_wire2_ps", scaled.smallest_step * 1e12);
        }
        std::cout << "# dtc bench: " << seconds_since(start) << " s\n";
        return 0;
    } catch (const std::exception& error) {
        std::cout << "dtc bench failed: " << error.what() << "\n";
        return 1;
    }
}
