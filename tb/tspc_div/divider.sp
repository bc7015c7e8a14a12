tspc_div: division ratio, duty, sync latency, divq order, power, clk input capacitance
.include corner.sp
.include ../../spice/tspc_div.sp

.param fclk=4e9 nn=15 trel=1.53n
.param tr=20p

* supplies, the block alone on VDD
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}

* clk from a pulse source through two inverters, as the ilfd output stage would drive it
Vsrc src 0 pulse(0 {vdd} 0 {tr} {tr} {0.5/fclk-tr} {1/fclk})
Nsp1 ck1 src vddb vddb pmos_lvt l=20n nfin=2
Nsn1 ck1 src 0 0 nmos_lvt l=20n nfin=2
Nsp2 ck2 ck1 vddb vddb pmos_lvt l=20n nfin=4
Nsn2 ck2 ck1 0 0 nmos_lvt l=20n nfin=4
Cck ck2 0 {1f*wire}
Vcin ck2 clk 0

* modulus n = N2 - 1 and sync, through resistors
Vn0 vn0 0 {vdd*(nn-2*floor(nn/2))}
Vn1 vn1 0 {vdd*(floor(nn/2)-2*floor(nn/4))}
Vn2 vn2 0 {vdd*(floor(nn/4)-2*floor(nn/8))}
Vn3 vn3 0 {vdd*floor(nn/8)}
Rn0 vn0 n0 {1k*rscale}
Rn1 vn1 n1 {1k*rscale}
Rn2 vn2 n2 {1k*rscale}
Rn3 vn3 n3 {1k*rscale}
Vsync vsync 0 pulse({vdd} 0 {trel} 30p 30p 1 2)
Rsync vsync sync {1k*rscale}

X1 clk n0 n1 n2 n3 sync div divq_i divq_q vdd 0 tspc_div

* div load: tdc line input (an inverter of about 2 fF), logic bridge, wire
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
foreach n2 10 11 12 13 14 15 16
  foreach sel 0 1
    let nv = $n2 - 1
    if $sel eq 0
      let f = $n2 * 250e6
      set tag = lock
    else
      let f = 4e9
      set tag = ck4g
    end
    if $sel eq 0 | $n2 lt 16
      alterparam nn = $&nv
      alterparam fclk = $&f
      reset
      let tstop = 1.65e-9 + 4.15*$n2/f
      tran 1p $&tstop 0 2p
      * clk frequency read back from the source
      let f = 1/(@vsrc[pulse][6])
      let vs = v(vdd)[0]
      let tend = time[length(time)-1]
      * measures start at -1 so that a failed one is seen
      let tsf = -1
      let tc1 = -1
      let tc11 = -1
      let t1 = -1
      let t2 = -1
      let t3 = -1
      let t4 = -1
      let tf2 = -1
      let tqi = -1
      let tqq = -1
      let tqif = -1
      let holdmax = -1
      let qholdmax = -1
      let qqholdmax = -1
      meas tran tsf when v(sync)=0.35 fall=1
      meas tran tc1 when v(clk)=0.35 rise=1 td=$&tsf
      meas tran tc11 when v(clk)=0.35 rise=11 td=$&tsf
      meas tran t1 when v(div)=0.35 rise=1 td=$&tsf
      meas tran t2 when v(div)=0.35 rise=2 td=$&tsf
      meas tran t3 when v(div)=0.35 rise=3 td=$&tsf
      meas tran t4 when v(div)=0.35 rise=4 td=$&tsf
      meas tran tf2 when v(div)=0.35 fall=1 td=$&t2
      meas tran tqi when v(divq_i)=0.35 rise=1 td=$&tsf
      meas tran tqq when v(divq_q)=0.35 rise=1 td=$&tsf
      meas tran tqif when v(divq_i)=0.35 fall=1 td=$&tsf
      meas tran holdmax max v(div) from=1.0n to=$&tsf
      meas tran qholdmax max v(divq_i) from=1.0n to=$&tsf
      meas tran qqholdmax max v(divq_q) from=1.0n to=$&tsf
      let ok = tend ge 0.999*tstop & t4 gt 0 & tf2 gt 0 & tc11 gt 0 & tqif gt 0 & tqq gt 0 & holdmax ge 0 & qholdmax ge 0 & qqholdmax ge 0
      if ok
        let tck = (tc11 - tc1)/10
        let edges = floor((t1 - tc1)/tck) + 1
        let ratio_a = (t2 - t1)/tck
        let ratio_b = (t3 - t2)/tck
        let ratio_c = (t4 - t3)/tck
        let duty = (tf2 - t2)/(t3 - t2)
        let qlag = (tqq - tqi)/(t2 - t1)
        let qfall = (tqif - t3)/tck
        echo "ratio_{$tag}_n$n2 = $&ratio_b"
        echo "ratio_first_{$tag}_n$n2 = $&ratio_a"
        echo "ratio_next_{$tag}_n$n2 = $&ratio_c"
        echo "duty_{$tag}_n$n2 = $&duty"
        echo "sync_edges_{$tag}_n$n2 = $&edges"
        echo "sync_hold_div_max_{$tag}_n$n2 = $&holdmax"
        echo "sync_hold_divq_i_max_{$tag}_n$n2 = $&qholdmax"
        echo "sync_hold_divq_q_max_{$tag}_n$n2 = $&qqholdmax"
        echo "divq_lag_{$tag}_n$n2 = $&qlag"
        echo "divq_i_fall_after_div3_{$tag}_n$n2 = $&qfall"
        * power of the block alone, and clk input capacitance as the charge of one rising edge
        if $sel eq 1 | $n2 eq 16
          let iavg = 1
          let qin = -1
          meas tran iavg avg i(vdd) from=$&t2 to=$&t4
          let ta = tc11 - 0.25/f
          let tb = tc11 + 0.25/f
          meas tran qin integ i(vcin) from=$&ta to=$&tb
          let power = -iavg*vs
          let cin = qin/vs
          echo "power_ck4g_n$n2 = $&power"
          echo "cin_clk_n$n2 = $&cin"
        end
      else
        echo "measure_failed_{$tag}_n$n2 = 1"
      end
    end
  end
end
.endc
.end
