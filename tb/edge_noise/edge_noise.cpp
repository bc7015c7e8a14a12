#include "bench.hpp"
#include "edge_noise.hpp"
#include "ilfd.hpp"
#include "model.hpp"

#include <fstream>
#include <iostream>
#include <utility>

// the edge noise alone, with the ilfd code and the tdc set point from a blocks file of the
// same corner, or a code given after it where the file comes from a neighbouring corner;
// writes that file again with the block figures added
int main(int argc, char** argv)
{
    const bench::CpuReport cpu;
    try {
        if (argc != 2 && argc != 3)
            throw bench::Failure("usage: edge_noise BLOCKS_FILE [ILFD_CODE]");
        model::Blocks blocks = model::read_blocks(argv[1]);
        const bench::Corner corner = bench::read_corner();
        bench::write_spiceinit(corner);

        constexpr double frequency = 8.0e9;
        const int code = argc == 3 ? std::stoi(argv[2]) : ilfd::sar_code(blocks.ilfd_free, frequency);
        if (code < 0 || code >= ilfd::code_count)
            throw bench::Failure("the ilfd code must be 0 to 15");
        const auto noise = bench::measure_edge_noise(corner, code, frequency, blocks.tdc_setpoint);
        std::cout << bench::describe(noise, code, true);
        for (const auto& [name, value] : {std::pair<const char*, double>{"refbuf_jitter_fs", noise.refbuf},
                                          {"tdc_jitter_fs", noise.tdc()},
                                          {"ilfd_jitter_fs", noise.ilfd},
                                          {"divider_jitter_fs", noise.divider},
                                          {"edge_jitter_fs", noise.total()}})
            bench::print(name, value * 1e15);
        std::cout << "# edge noise measurements: " << bench::number(noise.seconds) << " s\n";

        blocks.refbuf_jitter = noise.refbuf;
        blocks.tdc_jitter = noise.tdc();
        blocks.ilfd_jitter = noise.ilfd;
        blocks.divider_jitter = noise.divider;
        blocks.edge_jitter = noise.total();
        model::check_blocks(blocks);
        std::ofstream record(corner.dir + "/blocks.txt");
        model::write_blocks(blocks, record);
        return record ? 0 : 1;
    } catch (const std::exception& error) {
        std::cout.flush();
        std::cerr << "edge noise: " << error.what() << "\n";
        return 1;
    }
}
