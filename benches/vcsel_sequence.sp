vcsel_sequence: supply order with a VCSEL equivalent on its own 3.3 V anode supply
.include circuits/weyvcseldrive.spice

.param seq=1 vanode=3.3 toggle=0
.param rx=108 laser_rs=60 laser_n=2  ; the vcsel bench's hookup
* Anode only: the anode rises in the first microsecond and VDD stays at 0 V.
* Supply ramp: the anode first, then VDD and IREF from 8 to 9 us, once the anode-only state has settled.
* No IREF: VDD first, then the anode from 1.5 to 2.5 us, and IREF stays at 0.
.param tanode = {seq == 3 ? 1.5u : 0}
.param tsupply = {seq == 1 ? 1 : seq == 2 ? 8u : 0}
.param irefon = {seq == 2 ? 100u : 0}

* SUPPLIES AND REFERENCE
vanode anode 0 pwl(0 0 {tanode} 0 {tanode + 1u} {vanode})
vdd vdd 0 pwl(0 0 {tsupply} 0 {tsupply + 1u} {vdd})
iref vdd iref pwl(0 0 {tsupply} 0 {tsupply + 1u} {irefon})

* STATIC PINS
* RANGE = 1, MOD = 7 and BIAS = 7, each pin on VDD through 1 kOhm, so they rise with the supply.
rrange range vdd 1k
rmod2 mod2 vdd 1k
rmod1 mod1 vdd 1k
rmod0 mod0 vdd 1k
rbias2 bias2 vdd 1k
rbias1 bias1 vdd 1k
rbias0 bias0 vdd 1k

* DATA SOURCE
* At rest at 0.9 V. With toggle = 1 it alternates at 100 MHz, 200 mV p-p differential, from t = 0.
.param swing = {0.05 * toggle}
.param period = {toggle > 0 ? 10n : 1}
vsrcp srcp 0 pulse({0.9 - swing} {0.9 + swing} 0 0.5n 0.5n 4.5n {period})
vsrcn srcn 0 pulse({0.9 + swing} {0.9 - swing} 0 0.5n 0.5n 4.5n {period})
rsrcp srcp cplp 50
rsrcn srcn cpln 50
* The coupling capacitors carry 0.1 nH in series for the simulator, as in benches/pins.inc.
ccplp cplp cplpl 100n
lcplp cplpl inp 0.1n
ccpln cpln cplnl 100n
lcpln cplnl inn 0.1n

* LASER AND PACKAGE
.include benches/vcsel_board.inc

xdut inp inn outp outn vterm ibias iref range mod2 mod1 mod0 bias2 bias1 bias0 vdd 0 weyvcseldrive

.control
set num_threads=1
save i(vlaser) i(vdd) v(vdd) v(outp) v(outn) v(ibias) v(vterm) v(iref) v(xdut.s4p) v(xdut.s4n)
save v(xdut.xout.tail_low) v(xdut.xout.tail_high) v(xdut.xbias.cascode) v(xdut.xbias.vcas)
save v(xdut.xbias.drain_base) v(xdut.xbias.drain_bias0) v(xdut.xbias.drain_bias1) v(xdut.xbias.drain_bias2)
let index = 1
foreach sequence anode_only supply_ramp no_iref
  alterparam seq = $&index
  reset
  destroy all

  * Every sequence starts with all supplies off and every node at 0 V, so no operating point is needed.
  let tend = 0
  tran 10n 12u 0 10n uic
  let tend = time[length(time) - 1]
  if tend < 11.999e-6
    echo vcsel_sequence: the $sequence run stopped early
    quit 1
  end

  * PEAKS
  * Every figure is a vector maximum, so no measure can leave a stale value behind.
  let laser_peak_ma = 1e3 * vecmax(i(vlaser))
  let outp_max_v = vecmax(v(outp))
  let ibias_max_v = vecmax(v(ibias))
  let vterm_max_v = vecmax(v(vterm))
  * The supply current goes negative where the clamp returns laser current into a VDD held at 0 V.
  let vdd_supply_ma = -1e3 * i(vdd)[length(time) - 1]
  let pair_vds_v = 0
  foreach tail tail_low tail_high
    let other = vecmax(abs(v(outp) - v(xdut.xout.$tail)))
    let pair_vds_v = (pair_vds_v + other + abs(pair_vds_v - other)) / 2
    let other = vecmax(abs(v(outn) - v(xdut.xout.$tail)))
    let pair_vds_v = (pair_vds_v + other + abs(pair_vds_v - other)) / 2
  end
  let pair_vgd_v = vecmax(abs(v(xdut.s4p) - v(outp)))
  let other = vecmax(abs(v(xdut.s4n) - v(outn)))
  let pair_vgd_v = (pair_vgd_v + other + abs(pair_vgd_v - other)) / 2
  let pin_vds_v = vecmax(abs(v(ibias) - v(xdut.xbias.cascode)))
  let pin_vgd_v = vecmax(abs(v(vdd) - v(ibias)))
  let dac_vgd_v = vecmax(abs(v(xdut.xbias.vcas) - v(xdut.xbias.cascode)))
  let dac_vds_v = 0
  foreach node drain_base drain_bias0 drain_bias1 drain_bias2
    let other = vecmax(abs(v(xdut.xbias.cascode) - v(xdut.xbias.$node)))
    let dac_vds_v = (dac_vds_v + other + abs(dac_vds_v - other)) / 2
  end
  let pair_max_v = (pair_vds_v + pair_vgd_v + abs(pair_vds_v - pair_vgd_v)) / 2
  let bias_max_v = pin_vds_v
  foreach figure pin_vgd_v dac_vds_v dac_vgd_v
    let bias_max_v = (bias_max_v + $figure + abs(bias_max_v - $figure)) / 2
  end

  echo "{$sequence}_laser_peak_ma = $&laser_peak_ma"
  echo "{$sequence}_outp_max_v = $&outp_max_v"
  echo "{$sequence}_ibias_max_v = $&ibias_max_v"
  echo "{$sequence}_vterm_max_v = $&vterm_max_v"
  echo "{$sequence}_vdd_supply_ma = $&vdd_supply_ma"
  echo "{$sequence}_pair_vds_v = $&pair_vds_v"
  echo "{$sequence}_pair_vgd_v = $&pair_vgd_v"
  echo "{$sequence}_pin_vds_v = $&pin_vds_v"
  echo "{$sequence}_pin_vgd_v = $&pin_vgd_v"
  echo "{$sequence}_dac_vds_v = $&dac_vds_v"
  echo "{$sequence}_dac_vgd_v = $&dac_vgd_v"
  echo "{$sequence}_pair_max_v = $&pair_max_v"
  echo "{$sequence}_bias_max_v = $&bias_max_v"
  let index = index + 1
end
.endc
.end
