# Sampler latches at the metastable operating point

With no initial state, the operating point of tb/tdc_tt.sp puts each sampler's NAND latch at its metastable point, with every q near 0.32 V. With a maximum step of 20 ps the first transient then stopped with "timestep too small" before any clock edge, while the latches resolved.

The benches set each latch with `.ic` on its internal node, and they run with a maximum step of 1 ps. The direct Newton solve of the operating point still fails on these circuits, so the benches go straight to source stepping (`gminsteps=-1`), which needs about half the iterations of gmin stepping.
