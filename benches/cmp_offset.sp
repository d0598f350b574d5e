Comparator input-referred offset through equal source impedances
* ------------------------------------------------------------------
* cmp_offset.sp  comparator offset, decision time and idle current
* ------------------------------------------------------------------
* Each input is driven as calibration drives it: 20 kOhm from the replica
* string (0.25 pF) or from the pin (10 pF), at 0.2 V (2 x I_core x 20 kOhm
* at tt) in every corner. The differential input is found by bisection, a
* fresh 3 us run with three evaluations per step, read 0.4 us after the last
* rising edge; the offset is inp - inn where outp flips. The decision time
* is taken at the third evaluation with 1 mV of overdrive beyond that point.
* The idle current is the comparator's own supply current after a last
* decision, with the clock stopped low and both inputs at 0 V, as after
* calibration. A run that starts from the operating point can leave the SR
* latch balanced at mid-rail, which draws uA, so the idle run makes one
* decision first.

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.option method=gear reltol=1e-4

.include $ROOT/cells/cmp.sp
.include sg13g2_stdcell.spice

* comparator supply through its source resistance, bench rail for the rest
vsupply  vsrc   0      {vdd}
rsupply  vsrc   vdd    2
vbench   vb     0      {vdd}

* replica string and pin as sources
vrep     srep   0      dc 0.2
vpin     spin   0      dc 0.2
rrep     srep   inp    20k
crep     inp    0      0.25p
rext     spin   inn    20k
cpin     inn    0      10p

* 1 MHz clock from a kit buffer as dio drives it, 0.1 pF of route
vclkin   clkin  0      pulse(0 {vdd} 0.5u 1n 1n 0.5u 1u)
xclkbuf  clk    clkin  vb 0   sg13g2_buf_2
cclk     clk    0      0.1p

xcmp     vdd 0 clk inp inn outp cmp
xoutload fsm_in outp vb 0 sg13g2_buf_1

.save v(vdd) v(clk) v(outp) i(vsupply)
.control
op
set cm = 0.2
let half = v(vdd) / 2
set half = $&half
set low = -0.02
set high = 0.02

* bisection of inp - inn over +-20 mV down to 40 uV
* Finer steps put evaluations within a few uV of the trip point, where a
* metastable latch can stop ngspice with 'timestep too small'.
repeat 10
  let middle = ($low + $high) / 2
  set middle = $&middle
  let up = $cm + $middle / 2
  let down = $cm - $middle / 2
  alter vrep dc = $&up
  alter vpin dc = $&down
  tran 5n 3u
  meas tran outread find v(outp) at=2.9u
  if outread > $half
    set high = $middle
  else
    set low = $middle
  end
end
let offset = 500 * ($low + $high)
echo "offset_mv = $&offset"

* decision time: outp rises at the third edge after two low decisions
let below = 1e-3 * offset - 1e-3
let above = 1e-3 * offset + 1e-3
let first = $cm + below / 2
let second = $cm - below / 2
let third = $cm + above / 2
let fourth = $cm - above / 2
set third = $&third
set fourth = $&fourth
alter @vrep[pwl] = [ 0 $&first 2.05u $&first 2.051u $&third ]
alter @vpin[pwl] = [ 0 $&second 2.05u $&second 2.051u $&fourth ]
tran 1n 3u
meas tran decide_s trig v(clk) val=$half td=2.45u rise=1 targ v(outp) val=$half td=2.45u rise=1
let decide_ns = 1e9 * decide_s
echo "decide_ns = $&decide_ns"

* idle: a last evaluation at 0.5 us, then the clock stays low and both
* inputs fall to 0 V at 1.2 us, as when calibration ends
let clock_high = 2 * $half
alter @vrep[pwl] = [ 0 $third 1.2u $third 1.3u 0 ]
alter @vpin[pwl] = [ 0 $fourth 1.2u $fourth 1.3u 0 ]
alter @vclkin[pulse] = [ 0 $&clock_high 0.5u 1n 1n 0.5u 10u ]
tran 10n 3.5u
meas tran idle_a avg i(vsupply) from=2.5u to=3.5u
let idle_na = -1e9 * idle_a
echo "idle_na = $&idle_na"
.endc
.end
