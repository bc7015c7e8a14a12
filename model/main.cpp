#include "run.hpp"

#include <iostream>
#include <string>

int main(int argc, char** argv)
{
    const bool gains = argc == 3 && std::string(argv[1]) == "--gains";
    const bool step = argc == 7 && std::string(argv[1]) == "--step";
    const bool written = argc == 5 && std::string(argv[1]) == "--with-gains";
    const bool plot_data = argc == 4 && std::string(argv[1]) == "--plot-data";
    if (argc != 2 && !gains && !step && !written && !plot_data) {
        std::cerr << "usage: model BLOCKS_FILE\n       model --gains BLOCKS_FILE\n"
                     "       model --with-gains KP_AT_16 KI_AT_16 BLOCKS_FILE\n"
                     "       model --step BLOCKS_FILE BAND FINE ILFD_CODE FOLDER\n"
                     "       model --plot-data BLOCKS_FILE FOLDER\n";
        return 2;
    }
    try {
        if (step) {
            const model::Blocks blocks = model::read_blocks(argv[2]);
            model::Presets presets;
            presets.band = std::stoi(argv[3]);
            presets.fine = std::stoi(argv[4]);
            presets.ilfd_code = std::stoi(argv[5]);
            const auto errors = model::phase_step_response(blocks, presets, 10, 30e-12, argv[6], ".");
            for (std::size_t k = 0; k < errors.size(); ++k)
                std::cout << "# cycle " << k << ": " << errors[k] * 1e12 << " ps\n";
            return 0;
        }
        if (plot_data) {
            model::write_plot_data(model::read_blocks(argv[2]), argv[3]);
            return 0;
        }
        const model::Blocks blocks = model::read_blocks(argv[argc - 1]);
        if (written)
            model::write_gains({std::stoi(argv[2]), std::stoi(argv[3])});
        if (!gains)
            return model::report(blocks, std::cout) ? 0 : 1;
        const int map = model::logic_constants().map_offset;
        const auto search = model::find_gains(blocks, 5e6, 1.1, map);
        std::cout << "# linear model: KP_AT_16 " << search.linear.kp_at_16 << ", KI_AT_16 " << search.linear.ki_at_16
                  << "\n";
        std::cout << "# fitted at N2 = 16: bandwidth " << search.fit.response.bandwidth / 1e6 << " MHz, peaking "
                  << search.fit.response.peaking_db << " dB, damping " << model::damping(search.fit.loop) << "\n";
        for (int n2 : {10, 13}) {
            const auto fit = model::step_fit(blocks, n2, map, &search.gains);
            std::cout << "# fitted at N2 = " << n2 << ": bandwidth " << fit.response.bandwidth / 1e6
                      << " MHz, peaking " << fit.response.peaking_db << " dB\n";
        }
        std::cout << "kp_at_16 = " << search.gains.kp_at_16 << "\nki_at_16 = " << search.gains.ki_at_16 << "\n";
        return 0;
    } catch (const std::exception& error) {
        std::cout.flush();
        std::cerr << "model: " << error.what() << "\n";
        return 1;
    }
}
