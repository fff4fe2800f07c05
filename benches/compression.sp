cascode_driver compression bench

* The operating point converges to a false solution (gate nodes near -1e14 V) without a
* shunt conductance on every node. 1 Tohm moves no figure.
.option rshunt=1e12

* With the earlier 1 uF coupling, KLU ran a level of the extracted netlist in about 70 s,
* against about 4 minutes with the default solver.
.option klu

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
* LOWPWR: low = 0 selects high mode, low = 1 low mode
.param low=0
Vlow lowpwr 0 {low*vdd}
* The reference current is the design's, from bias.spice beside the netlist.
Ibias vdd ibias {bias_current}

* DUT
Xdut inp inn outp outn vdd 0 ibias lowpwr cascode_driver

* DRIVE
* vs is the open-circuit amplitude of each 50 ohm source, so the available power of the
* differential drive is vs^2/200 W. The inputs are AC-coupled inside the block.
.param vs=0.01
Vsp sp 0 dc 0 sin(0 {vs} 2.45G)
Vsn sn 0 dc 0 sin(0 {-vs} 2.45G)
Rsp sp inp 50
Rsn sn inn 50

* BIAS TEES AND LOADS
* A 50 nH choke (770 ohm at 2.45 GHz) settles in about 1 ns, so the extra supply current
* under drive comes through it within the 20 periods. A 1 mH choke stays at its quiescent
* current, and the extra current then comes from the load.
* Each load returns to a source at the output's DC level, so the coupling holds no DC voltage
* and is drawn as a 0 V source. A 1 uF blocking capacitor there made KLU stop at the first
* time steps on the schematic netlist (timestep too small). On the schematic at tt, ss_hot
* and ff_cold, the default solver with 1 uF gave every figure within 1e-4 dB, 2e-4 % of PAE,
* 1 uV and 0.3 uA of this form.
Lfeedp vdd outp 50n
Lfeedn vdd outn 50n
Vblkp outp loadp 0
Vblkn outn loadn 0
Rloadp loadp ret 50
Rloadn loadn ret 50
Vret ret 0 {vdd}

* Each level is a transient of 20 periods at a fixed 6 ps step, and the figures come from
* periods 13 to 20. On one extracted netlist at tt, ss_hot and ff_cold the 6 ps step gave
* ocp1db within 0.001 dB, PAE within 0.01 % and vstress 0.5 to 0.9 mV lower than a 2 ps step,
* in 590 to 750 s a corner against 1755 to 1837 s, which did not fit CI on two cores. Drive levels are available input power in dBm (vs^2/200 W). The
* small-signal level lies 20 dB below the expected input 1 dB point, and the bisection
* searches 12 dB either side of it. The 1 dB level then runs in both modes at the
* interpolated drive and writes its waveforms to stress_high.raw and stress_low.raw.
* A row of levels.txt holds the cosine and sine integrals of v(loadp)-v(loadn) over the
* window, the average input power, the supply voltage, and the average vdd current over
* periods 13 to 16 and 17 to 20.
.control
set num_threads=1
echo "# mode stage drive_dbm vs_v cos_vs sin_vs pin_w vdd_v idd_first_a idd_second_a" > levels.txt

* SEARCH SETUP
* stage 0 is the small-signal level, 1 a bisection level, 2 the 1 dB level
set expected = 0
let start = $expected - 20
let lo = $expected - 12
let hi = $expected + 12
set drive = "$&start"
set lo = "$&lo"
set hi = "$&hi"
set have_lo = 0
set have_hi = 0
set stage = 0
set mode = high
set index = 0

while $index lt 11
  * LEVEL
  if $index eq 10
    set mode = low
    alterparam low = 1
  end
  let vs = sqrt(0.2)*10^($drive/20)
  alterparam vs = $&vs
  reset
  tran 6p 8.16326530612e-9 4.48979591837e-9
  if $stage eq 2
    write stress_{$mode}.raw
  end
  let stage = $stage
  let drive = $drive

  * FUNDAMENTAL, INPUT POWER, SUPPLY
  let phase = 2*pi*2.45e9*time
  let vload = v(loadp) - v(loadn)
  let vcos = vload*cos(phase)
  let vsin = vload*sin(phase)
  let pinst = (v(inp)*(v(sp) - v(inp)) + v(inn)*(v(sn) - v(inn)))/50
  meas tran cos_vs integ vcos from=4.89795918367e-9 to=8.16326530612e-9
  meas tran sin_vs integ vsin from=4.89795918367e-9 to=8.16326530612e-9
  meas tran pin avg pinst from=4.89795918367e-9 to=8.16326530612e-9
  meas tran vsup avg v(vdd) from=4.89795918367e-9 to=8.16326530612e-9
  meas tran idd_first avg i(vdd) from=4.89795918367e-9 to=6.53061224490e-9
  meas tran idd_second avg i(vdd) from=6.53061224490e-9 to=8.16326530612e-9
  let idd_first = -idd_first
  let idd_second = -idd_second
  echo "$mode $&stage $&drive $&vs $&cos_vs $&sin_vs $&pin $&vsup $&idd_first $&idd_second" >> levels.txt

  * NEXT DRIVE
  let amplitude = sqrt(cos_vs^2 + sin_vs^2)/(4*4.08163265306e-10)
  let gain = 20*log10(amplitude/vs)
  if $stage eq 0
    set gain_small = "$&gain"
    set stage = 1
    let next = ($lo + $hi)/2
    set drive = "$&next"
  end
  if $stage eq 1
    if $index gt 0
      let compression = $gain_small - gain
      if compression lt 1
        set lo = "$drive"
        set compression_lo = "$&compression"
        set have_lo = 1
      else
        set hi = "$drive"
        set compression_hi = "$&compression"
        set have_hi = 1
      end
      let next = ($lo + $hi)/2
      if $index eq 8
        * The 1 dB drive is interpolated between the two levels that bracket it. Without a
        * bracket the mid drive runs, and the post script fails the run.
        set stage = 2
        if $have_lo eq 1
          if $have_hi eq 1
            let next = $lo + (1 - $compression_lo)*($hi - $lo)/($compression_hi - $compression_lo)
          end
        end
      end
      set drive = "$&next"
    end
  end
  let index = $index + 1
  set index = "$&index"
  destroy all
end
.endc
.end
