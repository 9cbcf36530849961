#!/usr/bin/env python3
from pathlib import Path

from chains import chain

SPICE = Path(__file__).resolve().parent.parent

# quarter-UI line
QUARTER_LOAD, QUARTER_SWITCH, QUARTER_Q0_LOAD = 26, 3, 28

# deskew line
DESKEW_CODE5 = [14, 14, 14, 13, 14, 14]
DESKEW_CODE4 = [4, 5, 4, 5, 4, 5]
DESKEW_CODE3 = [4, 4, 4, 4]
DESKEW_CODE2 = [4, 4]
DESKEW_BIG_SWITCH, DESKEW_CODE4_SWITCH, DESKEW_SMALL_SWITCH = 3, 2, 1
DESKEW_CODE3_STAGES = (3, 4, 5, 6)
CHAIN_N, CHAIN_P = 2, 3
DRIVER_FIRST_N, DRIVER_FIRST_P, DRIVER_PASS = 2, 4, 2
DRIVER_OUT_N, DRIVER_OUT_P = 7, 9


def quarter():
    loads = ([(k, "q2", QUARTER_LOAD, QUARTER_SWITCH) for k in range(1, 9)]
             + [(k, "q1", QUARTER_LOAD, QUARTER_SWITCH) for k in range(9, 13)]
             + [(k, "q0", QUARTER_Q0_LOAD, QUARTER_SWITCH) for k in range(13, 15)])
    notes = {
        "chain": "p 3 to n 2 keeps rise and fall equal at ss 125 C, so the duty holds along the chain",
        "switch": "on resistance a third of the inverter's",
        "load": "gate pair, flat over the swing and tracking the chain, 12.5 ps a stage at tt",
        "q0": "two fins more than q2 and q1, whose runs of loaded stages slow each other",
    }
    return chain("delay_quarter", "in out q2 q1 q0 vdd vss", ["q2", "q1", "q0"], 16, loads,
                 {"n": CHAIN_N, "p": CHAIN_P}, notes)


def deskew():
    loads = []
    for k in range(1, 7):
        loads.append((k, "code5", DESKEW_CODE5[k - 1], DESKEW_BIG_SWITCH))
        loads.append((k, "code4", DESKEW_CODE4[k - 1], DESKEW_CODE4_SWITCH))
    for i, k in enumerate(DESKEW_CODE3_STAGES):
        loads.append((k, "code3", DESKEW_CODE3[i], DESKEW_SMALL_SWITCH))
    for i, k in enumerate((5, 6)):
        loads.append((k, "code2", DESKEW_CODE2[i], DESKEW_SMALL_SWITCH))
        loads.append((k, "code1", 0, DESKEW_SMALL_SWITCH))
    loads.append((6, "code0", 0, DESKEW_SMALL_SWITCH))
    driver = {"lines": [
        "* edge restoring pair",
        f"Nr1 restore1 stage6 vss vss nmos_slvt nfin={CHAIN_N} $ unloaded, sharpens the edges ahead of the split",
        f"Npr1 restore1 stage6 vdd vdd pmos_slvt nfin={CHAIN_P} $ as nr1",
        f"Nr2 restore2 restore1 vss vss nmos_slvt nfin={CHAIN_N} $ as nr1",
        f"Npr2 restore2 restore1 vdd vdd pmos_slvt nfin={CHAIN_P} $ as nr1",
        "",
        "* complementary driver",
        f"Nt1 clk_mid restore2 vss vss nmos_slvt nfin={DRIVER_FIRST_N} $ clk side, one inversion",
        f"Npt1 clk_mid restore2 vdd vdd pmos_slvt nfin={DRIVER_FIRST_P} $ strong pullup, trimmed with the outputs for the clk to clkb crossing",
        f"Nf1 clkb_mid vdd restore2 vss nmos_slvt nfin={DRIVER_PASS} $ always-on pass gate in place of the inversion, 2 fins match the clk side delay",
        f"Npf1 clkb_mid vss restore2 vdd pmos_slvt nfin={DRIVER_PASS} $ as nf1",
        f"Nt2 clk clk_mid vss vss nmos_slvt nfin={DRIVER_OUT_N} $ sampler, divider and demux clock pins and wire, 3.3 to 4.8 fF",
        f"Npt2 clk clk_mid vdd vdd pmos_slvt nfin={DRIVER_OUT_P} $ ratio trimmed for the crossing at every corner",
        f"Nf2 clkb clkb_mid vss vss nmos_slvt nfin={DRIVER_OUT_N} $ matches nt2, clkb carries the odd sampler and demux",
        f"Npf2 clkb clkb_mid vdd vdd pmos_slvt nfin={DRIVER_OUT_P} $ as nt2"],
        "nets": ["stage6", "restore1", "restore2", "clk_mid", "clkb_mid", "clk", "clkb"]}
    notes = {
        "chain": "as the quarter chain, equal edges at ss 125 C",
        "switch": "on resistance a third of the inverter's",
        "load": "drain pair, junction load like the switches' own, so every bit keeps its weight over corners",
        "code5": "about 32 LSB over six stages, the 31 to 32 step within 1 LSB at every corner run",
        "code4": "4 and 5 fins in turn, the 15 to 16 step about 1 LSB",
        "code4_switch": "on resistance scaled with its load as for code5",
        "code3": "8 LSB spread over four stages, on two it split the clk edges at ss 125 C",
        "code3_switch": "minimum, its load is a few fins",
        "code2": "4 LSB",
        "code1_switch": "minimum, the switch and the net's wire are the whole 2 LSB load",
        "code0_switch": "minimum, the switch and the net's wire are the 1 LSB load, about 1.3 ps at tt",
        "code2_switch": "minimum, its load is a few fins",
        "code5_trim": "trimmed for the code weight",
        "code4_trim": "trimmed for the code weight",
    }
    codes = ["code5", "code4", "code3", "code2", "code1", "code0"]
    return chain("delay_deskew", "in clk clkb code5 code4 code3 code2 code1 code0 vdd vss", codes, 6, loads,
                 {"n": CHAIN_N, "p": CHAIN_P}, notes, driver, diffusion=True)


if __name__ == "__main__":
    (SPICE / "delay_quarter.sp").write_text(quarter())
    (SPICE / "delay_deskew.sp").write_text(deskew())
