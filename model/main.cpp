#include "run.hpp"

#include <iostream>

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::cerr << "usage: model BLOCKS_FILE\n";
        return 2;
    }
    try {
        const model::Blocks blocks = model::read_blocks(argv[1]);
        model::report(blocks, std::cout);
        return 0;
    } catch (const std::exception& error) {
        std::cout.flush();
        std::cerr << "model: " << error.what() << "\n";
        return 1;
    }
}
