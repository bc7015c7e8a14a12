#include "run.hpp"

#include <iostream>
#include <string>

int main(int argc, char** argv)
{
    const bool gains = argc == 3 && std::string(argv[1]) == "--gains";
    if (argc != 2 && !gains) {
        std::cerr << "usage: model [--gains] BLOCKS_FILE\n";
        return 2;
    }
    try {
        const model::Blocks blocks = model::read_blocks(argv[argc - 1]);
        if (!gains)
            return model::report(blocks, std::cout) ? 0 : 1;
        const int map = model::ideal_map_offset(blocks);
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
