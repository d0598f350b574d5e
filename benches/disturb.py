# ------------------------------------------------------------------
# disturb.py  output disturbance while the compare legs switch
# ------------------------------------------------------------------
"""Core, legs and output mirror at code 16, the outputs into the radio's bias inputs; on_b comes
from a kit inverter on the chip's supply, as dio drives it, and turns the legs on for a search's
length (26 us) and off again.

Each output's current is compared with its value just before the legs turn on; the figure is the
largest departure of either output, in %, from the edge to 5 us after it (on and off edges), and
the largest change of the settled value while the legs are on.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from benchlib import blocks, measures, ngspice, whole  # noqa: E402

T_ON = 20e-6
T_OFF = 46e-6
T_STOP = 56e-6
WINDOW = 5e-6


def drive():
    """The legs' enable from the bench rail through a kit buffer, then dio's kit inverter."""
    return [*blocks.gates(16),
            "* legs enable: high from 20 us to 46 us, 1 ns edges, then dio's inverter on the chip's supply",
            "vbench vbench 0 {vdd}",
            f"vlegs legs_gen 0 pwl(0 0 {T_ON:g} 0 {T_ON + 1e-9:g} {{vdd}} {T_OFF:g} {{vdd}} {T_OFF + 1e-9:g} 0)",
            "xlegs_drv flegson legs_gen vbench 0 sg13g2_buf_1",
            "xilegs on_b flegson vdd 0 sg13g2_inv_1"]


def main():
    header, netlist, folder = whole.signoff_files()
    analysis = [f"tran 2n {T_STOP:g} 0 20n", "wrdata disturb_iout1.txt i(viout1)", "wrdata disturb_iout2.txt i(viout2)"]
    supply = "vsupply vsrc 0 pwl(0 0 10u {vdd})"
    deck = blocks.deck("disturb: outputs while the legs switch, code 16", header, netlist, supply, analysis,
                       drive=drive(), saved=["i(viout1)", "i(viout2)", "v(pc)", "v(pg)"])
    ngspice.run(deck, folder, "disturb")
    worst = {}
    for out in (1, 2):
        times, currents = measures.read_columns(folder / f"disturb_iout{out}.txt")
        worst[out] = measures.disturbance(times, currents, T_ON, T_OFF, WINDOW)
    for out in (1, 2):
        print(f"iout{out}_edge_pct = {worst[out]['edge_pct']:.6g}")
        print(f"iout{out}_shift_pct = {worst[out]['shift_pct']:.6g}")
    print(f"edge_pct = {max(worst[out]['edge_pct'] for out in (1, 2)):.6g}")
    print(f"shift_pct = {max(worst[out]['shift_pct'] for out in (1, 2)):.6g}")


if __name__ == "__main__":
    main()
