#include "tdc.hpp"

#include <iostream>
#include <string>

int main(int argc, char** argv)
{
    try {
        const bench::Corner corner = bench::read_corner();
        bench::write_spiceinit(corner);
        const bench::TdcFigures tdc = bench::measure_tdc(corner);
        for (std::size_t k = 0; k < tdc.offsets.size(); ++k)
            std::cout << "# offset " << tdc.offsets[k] * 1e12 << " ps: " << tdc.readings[k] << " ones, in1 "
                      << tdc.in1[k] << ", in2 " << tdc.in2[k] << "\n";
        bench::print("tdc_setpoint_ps", tdc.setpoint * 1e12);
        bench::print("tdc_step_ps", tdc.step * 1e12);
        bench::print("window_centre_ps", (tdc.window_centre - tdc.setpoint) * 1e12);
        bench::print("window_dt_ps", tdc.dt * 1e12);
        bench::print("window_dt2_ps", tdc.dt2 * 1e12);

        if (argc < 2 || std::string(argv[1]) != "history")
            return 0;
        const bench::TdcHistory history = bench::measure_tdc_history(corner, tdc);
        for (std::size_t k = 0; k < history.after_zero.size(); ++k)
            std::cout << "# sampler " << k << ": " << history.after_zero[k] * 1e12 << " ps after a 0, "
                      << history.after_one[k] * 1e12 << " ps after a 1\n";
        bench::print("tdc_history_ps", history.tdc_shift * 1e12);
        bench::print("window_history_ps", history.window_shift * 1e12);
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "tdc_probe: " << error.what() << "\n";
        return 1;
    }
}
