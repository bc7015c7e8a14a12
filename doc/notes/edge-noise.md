# Edge noise of the dividers, the reference buffer and the TDC

The model bench measures the timing noise that refbuf, the TDC, the ILFD and tspc_div add to one comparison of div's edge with ref's edge, at the bench's corner, with `bench::measure_edge_noise`. The four figures go to the blocks file as `refbuf_jitter_s`, `tdc_jitter_s`, `ilfd_jitter_s` and `divider_jitter_s`, and their sum in power is `edge_jitter_s`, which the loop's `edges` source draws once a reference cycle as white timing noise on the TDC's sample. The estimate replaces an assumed twenty ring stages of the DCO's own stage jitter. The bench prints the figures as `refbuf_jitter_fs`, `tdc_jitter_fs`, `ilfd_jitter_fs`, `divider_jitter_fs` and `edge_jitter_fs`, and no row judges them.

A blocks file written before these figures existed reads them as zero and keeps its `edge_jitter_s` as written. A file that gives any of the four must give all four, and their sum in power must equal `edge_jitter_s` within 0.1 %.

## Method

Two transients run side by side:

- refbuf, tdc and ld_window as the loop wires them, ref_in from 100 Ω with a 30 ps edge at 0.4 ns, and div through two bench inverters ahead of it by the TDC's set point;
- the ILFD at the code that the SAR keeps for 8.0 GHz, injected through a copy of the DCO's output stage by an 8.0 GHz sine and loaded by tspc_div and a four-fin inverter in place of the TDC's start buffer. sync is high, and 2 ns in the div flop's data input is forced low, so div rises on the next ck edge without a whole count. The bench fails unless the ILFD divides by exactly 2 (within 0.5 %) over the 1.5 ns before that edge.

Each block's path is traced back from its last node, every node taken at its crossing of half the supply in the direction of the edge:

| block | nodes | share of each node's power |
|---|---|---|
| refbuf | r1, r2, r3, ref | whole |
| tdc line | s1, then a0 to a8 and b0 to b8 | s1 whole, each line node a quarter, because the tap's time is the mean of its a and b crossings |
| tdc sampler | the sampler of tap 8 | whole |
| ilfd | n1, n2, ob, out | whole |
| tspc_div | ckb, ck, the div flop's y, dvq, divb, div | whole |

A node's edge runs from where it has left its resting level by a tenth of the way to its crossing, up to the crossing. At three bias points, at 1/6, 1/2 and 5/6 of the edge, every listed node (and every latch and flop node of the deck, so that each operating point is unique) is held at its transient voltage, and `.noise` gives the noise current density S into the node's hold at 1 MHz and 1 GHz. An operating point at the crossing gives the node's current I. A charge q put on the node during its edge moves the crossing by q / I, so with Δt a third of the edge

- white: σ² = Σ S(1 GHz) / 2 · Δt / I²
- flicker, with K = (S(1 MHz) − S(1 GHz)) · 1 MHz slow against the edge: σ = Σ √K Δt / I · √ln(125 MHz / 10 kHz)

so the flicker part is the per-cycle error's power over the model's jitter band.

The sampler of tap 8 is taken as an integrator of its differential input from ref's crossing until the mean of its latch nodes om and op has fallen to three quarters of the supply. At three points of that window its inputs are held at the voltage where a8 and b8 cross, because in lock the tap crosses as the sampler decides, and om and op at their common level. `.noise` gives the density of i(om) − i(op) and, from the input-referred density, the gain G from a8, doubled for the differential input. The input-referred noise √(Σ S / 2 Δt) / Σ G Δt is divided by the slope of a8 − b8 at their crossing.

In lock the injection pulls the ILFD's phase every input cycle, and its lock range of several hundred MHz lies far above the 125 MHz band, so the free ring's accumulated phase noise is suppressed inside the band. Only one pass from the injected stage's output n1 to out is counted. The counter's stages other than the div flop are not counted, because their outputs settle a clock period ahead of the edge and do not move it. The johnson counter, the bench's sources and supply noise are not counted either.

Charge kicks on r1 at tt, one transient each, check the sensitivity q / I. A kick of 0.02 fC at 401, 404 and 407 ps, inside r1's edge (401.1 to 408.5 ps), moved ref's crossing by 0.35, 0.37 and 0.37 ps, against 0.40 ps from r1's current of 49.4 uA. A kick at 395 ps, 6 ps ahead of the edge, moved it by 0.14 ps. The estimate is therefore about 10 % high inside each edge and leaves out a smaller part ahead of it. These runs were made by hand on the edge noise's own tt deck.

## Results

From the measurement alone, `make edge-noise` at commit 50276d6, with the ILFD code and the set point from the blocks files of the clean-clone sign-off run of commit d08a461 (tt, ss, ff). Those circuits are the same as at 50276d6. The crossings take the blocks of their nearest corner (ss for ss_fast_rc, ff for ff_hot and ff_slow_rc), and ss_cold those of an earlier crossing run of the model bench at commit 394cb21. Figures in fs rms.

| corner | refbuf | tdc line | tdc sampler | ilfd (code) | tspc_div | sum | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 98 | 157 | 14 | 149 (13) | 153 | 283 | 31 |
| ss | 143 | 254 | 23 | 223 (15) | 256 | 448 | 28 |
| ff | 71 | 104 | 11 | 117 (10) | 98 | 198 | 39 |
| ss_cold | 95 | 157 | 13 | 139 (14) | 165 | 284 | 24 |
| ff_hot | 125 | 185 | 21 | 251 (10) | 182 | 382 | 21 |
| ss_fast_rc | 143 | 254 | 23 | 224 (15) | 256 | 448 | 20 |
| ff_slow_rc | 71 | 104 | 11 | 117 (10) | 98 | 198 | 31 |

At tt with every wire load doubled (`WIRE=2`, the same blocks file) the sum is 304 fs: refbuf 98, tdc 181, ilfd 147 and tspc_div 169 fs.

The single nodes with the most noise are the ones with the least current at their crossing: s1 (130 fs), b0 (117 fs), the ILFD's ob (124 fs) and the divider's dvq (98 fs) at tt. The target for this source, 0.3 ps at tt, is met with 0.283 ps; at ss and ff_hot the sum is above 0.3 ps.

The loop model (`build/model/model`, commit 50276d6) on the d08a461 blocks, first as written and then with these figures added:

| corner | edge_jitter_s as written (fs) | measured (fs) | dividers and tdc noise, linear (ps) | jitter_ps as written | jitter_ps with measured |
|---|---|---|---|---|---|
| tt | 53 | 283 | 0.013 to 0.071 | 1.739 | 1.659 |
| ss | 74 | 448 | 0.017 to 0.104 | 2.188 | 2.063 |
| ff | 41 | 198 | 0.011 to 0.055 | 1.437 | 1.388 |

The time-domain jitter falls as the edge noise grows, because the extra noise dithers the TDC's limit cycle. Bandwidth, peaking and lock time do not change, since the edge noise is on only in the jitter runs.

The measurement costs 20 to 39 s of CPU and 9 to 23 s of wall time a corner. In the model bench it starts once the ILFD and TDC measurements have ended and runs beside the rest of the DCO's.

## Runs of the model bench

The whole model bench with the measurement, at commit 2c3467a, printed the same edge noise figures as the measurement alone. The tt run went through sign-off (`signoff sim signoff/henclockgen.toml model --corner tt`), and ss and ff through `make bench-job JOB=model:ss` and `JOB=model:ff`. Every row of the bench was met at tt. The last column is the same bench at commit d08a461 in its clean-clone sign-off run.

| corner | edge_jitter_fs | jitter_ps | bw_mhz | peaking_db | lock_us | wall (s) | cpu_s | cpu_s at d08a461 |
|---|---|---|---|---|---|---|---|---|
| tt | 282.68 | 1.655 | 5.218 | 0.954 | 17.69 | 167 | 461 | 382 |
| ss | 447.84 | 2.061 | 4.143 | 1.213 | 19.92 | 153 | 458 | 449 |
| ff | 198.15 | 1.390 | 6.219 | 0.891 | 18.79 | 198 | 503 | 464 |

The same sign-off run at tt at commit 50276d6 printed the same figures with a cpu_s of 396 in 151 s. The CPU time of a bench moves by tens of seconds with the load of the machine, so the cost of the measurement is taken from its own runs above.

## With the DTC

The TDC's deck holds the DTC between refbuf and the TDC (`bench::phase_detector`), its code lines at the logic's dither-off code. ref therefore crosses about the DTC's delay ahead of div, each chain's last edge is its first after the earlier of ref's and div's edges less 20 ps, the deck ends 100 ps after div's edge, and the sampler's integration starts at ref_d's crossing. The noise analyses hold ref_d as the TDC's stop input and leave the DTC out, because the DTC's own noise is a separate source of the model. `make edge-noise BLOCKS=<file> CORNER=tt RUN=/tmp/hcg/loop/edge-tt ILFD_CODE=11` at commit 8d19c36, with a blocks file whose set point was -305.6 ps (the set point without the DTC less its delay of 335.2 ps at code 279 in the loop bench's TDC measurement at tt), gave refbuf 98.8, tdc line 156, tdc sampler 13.8, ilfd 166 (code 11), tspc_div 153 and a sum of 292 fs, in 142 s of CPU. The refbuf, TDC and divider parts match the table above; the ILFD ran at another code.

