tspc_div: sync asserted while dividing, hold, and release at five clk phases
.include corner.sp
.include ../../spice/tspc_div.sp

.param fclk=4e9 nn=12 tset=4.68n w=2n
.param tr=20p

VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}

* clk through two inverters
Vsrc src 0 pulse(0 {vdd} 0 {tr} {tr} {0.5/fclk-tr} {1/fclk})
Nsp1 ck1 src vddb vddb pmos_lvt l=20n nfin=2
Nsn1 ck1 src 0 0 nmos_lvt l=20n nfin=2
Nsp2 ck2 ck1 vddb vddb pmos_lvt l=20n nfin=4
Nsn2 ck2 ck1 0 0 nmos_lvt l=20n nfin=4
Cck ck2 0 {1f*wire}
Vcin ck2 clk 0

* N2 = 13, then sync: a start pulse, and a second pulse of width w while div is high
Vn0 vn0 0 {vdd*(nn-2*floor(nn/2))}
Vn1 vn1 0 {vdd*(floor(nn/2)-2*floor(nn/4))}
Vn2 vn2 0 {vdd*(floor(nn/4)-2*floor(nn/8))}
Vn3 vn3 0 {vdd*floor(nn/8)}
Rn0 vn0 n0 {1k*rscale}
Rn1 vn1 n1 {1k*rscale}
Rn2 vn2 n2 {1k*rscale}
Rn3 vn3 n3 {1k*rscale}
Vsync vsync 0 pwl(0 {vdd} 0.8n {vdd} 0.83n 0 {tset} 0 {tset+30p} {vdd} {tset+w} {vdd} {tset+w+30p} 0)
Rsync vsync sync {1k*rscale}

X1 clk n0 n1 n2 n3 sync div divq_i divq_q vdd 0 tspc_div

Ntp tdcin div vddb vddb pmos_lvt l=20n nfin=17
Ntn tdcin div 0 0 nmos_lvt l=20n nfin=17
Ctdc tdcin 0 2f
Cbr div 0 1f
Cwd div 0 {1f*wire}
Cbi divq_i 0 1f
Cwi divq_i 0 {1f*wire}
Cbq divq_q 0 1f
Cwq divq_q 0 {1f*wire}

.options method=trap
.control
set num_threads=1
foreach k 0 1 2 3 4
  let wv = 2e-9 + $k*0.2/4e9
  alterparam w = $&wv
  reset
  let tstop = 4.68e-9 + wv + 3.3*13/4e9
  tran 1p $&tstop 0 2p
  let tend = time[length(time)-1]
  let tck = 1/4e9
  let tsr = -1
  let tsf = -1
  let tc1 = -1
  let t1 = -1
  let t2 = -1
  let t3 = -1
  let tdf = -1
  let holdmax = -1
  let qimax = -1
  let qqmax = -1
  meas tran tsr when v(sync)=0.35 rise=1
  meas tran tsf when v(sync)=0.35 fall=2
  meas tran tdf when v(div)=0.35 fall=1 td=$&tsr
  let ha = tsr + 3*tck
  meas tran holdmax max v(div) from=$&ha to=$&tsf
  meas tran qimax max v(divq_i) from=$&ha to=$&tsf
  meas tran qqmax max v(divq_q) from=$&ha to=$&tsf
  meas tran tc1 when v(clk)=0.35 rise=1 td=$&tsf
  meas tran t1 when v(div)=0.35 rise=1 td=$&tsf
  meas tran t2 when v(div)=0.35 rise=2 td=$&tsf
  meas tran t3 when v(div)=0.35 rise=3 td=$&tsf
  let trise = -1
  let tfall = -1
  meas tran trise trig v(div) val=0.07 rise=2 td=$&tsf targ v(div) val=0.63 rise=2 td=$&tsf
  meas tran tfall trig v(div) val=0.63 fall=2 td=$&tsf targ v(div) val=0.07 fall=2 td=$&tsf
  let ok = trise gt 0 & tfall gt 0 & tend ge 0.999*tstop & tsf gt 0 & tdf gt 0 & t3 gt 0 & holdmax ge 0 & qimax ge 0 & qqmax ge 0
  if ok
    let clear = (tdf - tsr)/tck
    let margin = (tc1 - tsf)*1e12
    let edges = floor((t1 - tc1)/tck) + 1
    let ratio = (t3 - t2)/tck
    echo "sync_fall_to_clk_edge_ps_k$k = $&margin"
    echo "sync_rise_to_div_low_clk_k$k = $&clear"
    echo "sync_hold_div_max_k$k = $&holdmax"
    echo "sync_hold_divq_i_max_k$k = $&qimax"
    echo "sync_hold_divq_q_max_k$k = $&qqmax"
    echo "sync_edges_k$k = $&edges"
    echo "ratio_after_release_k$k = $&ratio"
    let trise = trise*1e12
    let tfall = tfall*1e12
    echo "div_rise_10_90_ps_k$k = $&trise"
    echo "div_fall_90_10_ps_k$k = $&tfall"
  else
    echo "measure_failed_k$k = 1"
  end
end
.endc
.end
