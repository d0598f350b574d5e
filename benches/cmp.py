# ------------------------------------------------------------------
# cmp.py  comparator trip point and kickback, pin 0 to 30 pF
# ------------------------------------------------------------------
"""The replica string at code 16 fed by its leg drives inp, the 20 kOhm pin fed by the other leg
drives inn, as in a search; the core, legs, output mirror and bias_ok are in place. The pin
resistor returns to a stepped source, so inn moves by k LSB around the point where both drops are
equal. Each step is a fresh 3 us run with three evaluations, read 0.4 us after the last rising
edge. The trip point is found by bisection of k over -2 to +2 LSB, eight runs a pin load, to
1/64 LSB; it is where outp flips, in LSB of inp - inn. A bracket that never leaves an end of the
range finds no trip point and reads 99 LSB."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from benchlib import blocks, ngspice, whole  # noqa: E402

PINS = (0, 10, 30)
SPAN_LSB = 2
HALVINGS = 8

# the search over k, in ngspice's control language
CONTROL = f"""\
op
let vd0 = v(rrep) - v(rext)
let lsbv = 0.013 * v(rext)
let half = v(vdd) / 2
set vd0 = $&vd0
set lsbv = $&lsbv
set half = $&half
let lsbmv = 1000 * lsbv
echo "lsb_mv = $&lsbmv"
set worst = 0

* pin load in pF; the names carry it, e.g. trip_lsb_pin30
foreach pf {' '.join(map(str, PINS))}
  let cval = $pf * 1e-12 + 1e-18
  alter cpin $&cval
  set low = -{SPAN_LSB}
  set high = {SPAN_LSB}
  repeat {HALVINGS}
    let middle = ($low + $high) / 2
    set middle = $&middle
    let vs = $vd0 + $middle * $lsbv
    alter vstep $&vs
    tran 5n 3u
    meas tran outread find v(outp) at=2.9u
    if outread < $half
      set high = $middle
    else
      set low = $middle
    end
  end
  let found = -($low + $high) / 2
  let stuck = ($low le -{SPAN_LSB - 0.001}) + ($high ge {SPAN_LSB - 0.001})
  if stuck > 0
    let found = 99
  end
  set trip = $&found

  * kickback: largest excursion of each input within 0.4 us of the first edge
  meas tran pre_p find v(rrep) at=0.49u
  meas tran max_p max v(rrep) from=0.5u to=0.9u
  meas tran min_p min v(rrep) from=0.5u to=0.9u
  meas tran pre_n find v(rext) at=0.49u
  meas tran max_n max v(rext) from=0.5u to=0.9u
  meas tran min_n min v(rext) from=0.5u to=0.9u
  let up_p = abs(max_p - pre_p)
  let down_p = abs(min_p - pre_p)
  let up_n = abs(max_n - pre_n)
  let down_n = abs(min_n - pre_n)
  let kick_p = 500 * (up_p + down_p + abs(up_p - down_p))
  let kick_n = 500 * (up_n + down_n + abs(up_n - down_n))
  echo "trip_lsb_pin$pf = $trip"
  echo "kick_inp_mv_pin$pf = $&kick_p"
  echo "kick_inn_mv_pin$pf = $&kick_n"
  let larger = 0.5 * ($worst + abs($trip) + abs($worst - abs($trip)))
  set worst = $&larger
end
echo "trip_lsb = $worst"
""".split("\n")


def main():
    header, netlist, folder = whole.signoff_files()
    extra = ["", "* the pin's return, stepped", "vstep step 0 dc 0",
             "", "* 1 MHz clock from a kit buffer, first rising edge at 0.5 us",
             "vclkin clkin 0 pulse(0 {vdd} 0.5u 1n 1n 0.5u 1u)", "xclkbuf clk clkin vdd 0 sg13g2_buf_1",
             "", "* comparator on the replica string and the pin, into the FSM's receiver",
             "xcmp vdd 0 clk rrep rext outp cmp", "xoutload fsm_in outp vdd 0 sg13g2_buf_1"]
    deck = blocks.deck("cmp: trip point through the calibration source networks", header, netlist,
                       "vsupply vsrc 0 {vdd}", CONTROL, legs_on=True, extra=extra, rext_return="step",
                       saved=["v(rrep)", "v(rext)", "v(outp)"])
    names = ["lsb_mv", "trip_lsb", *(f"{kind}_pin{pf}" for pf in PINS for kind in ("trip_lsb", "kick_inp_mv", "kick_inn_mv"))]
    for name, value in ngspice.values(ngspice.run(deck, folder, "cmp"), names).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
