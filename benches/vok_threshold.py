# ------------------------------------------------------------------
# vok_threshold.py  rising and falling thresholds of the supply detector
# ------------------------------------------------------------------
"""vdd rises from 0 to vdd in 50 us and falls back to 0.9 V in another 50 us, the core at the reset
code with the legs off. The thresholds are read at the detector's output inr, before the release
delay; the detector's own delay of about 0.2 us puts each reading a few mV outside the static
threshold, on the safe side of both rows. Short, for the mismatch run."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from benchlib import blocks, ngspice, whole  # noqa: E402


def main():
    header, netlist, folder = whole.signoff_files()
    analysis = ["tran 50n 100u 0 100n uic",
                "let over = v(xbias_ok.inr) - 0.5 * v(vdd)",
                "meas tran m_rise_vdd find v(vdd) when over=0 rise=1 td=30u",
                "meas tran m_fall_vdd find v(vdd) when over=0 fall=1 td=50u",
                "let hysteresis_mv = 1000 * (m_rise_vdd - m_fall_vdd)",
                'echo "rise_vdd = $&m_rise_vdd"', 'echo "fall_vdd = $&m_fall_vdd"',
                'echo "hysteresis_mv = $&hysteresis_mv"']
    drive = [*blocks.gates(16), "xtie_legs on_b vdd 0 sg13g2_tiehi"]
    # The supply source drives vdd directly. At the detector's microamps a source resistance moves
    # vdd by microvolts, but with 2 Ohm ngspice stopped ('timestep too small' at vdd) where a
    # slow detector output crosses a kit gate's threshold, in 2 to 3 of 30 mismatch samples.
    deck = blocks.deck("vok_threshold: the supply detector in a slow ramp up and down", header, netlist,
                       "vramp vsrc 0 pwl(0 0 50u {vdd} 100u 0.9)", analysis, drive=drive, source_ohm=0,
                       saved=["v(xbias_ok.inr)"])
    for name, value in ngspice.values(ngspice.run(deck, folder, "vok_threshold"),
                                      ["rise_vdd", "fall_vdd", "hysteresis_mv"]).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
