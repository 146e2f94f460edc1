#!/usr/bin/env python3
"""Writes block_sizing.json, the netlister's test input: the arrays of arrays.json with a block part typed in."""
import json
from pathlib import Path

HERE = Path(__file__).resolve().parent
RES = "sky130_fd_pr__res_xhigh_po"


def resistor(name, model, width, length, plus, minus, stripes=1):
    return dict(name=name, kind="resistor", model=model, width_um=width, length_um=length, stripes=stripes,
                plus=plus, minus=minus, bulk="VSS", ohm=0)


def capacitor(name, side, plus, minus):
    return dict(name=name, kind="capacitor", model="sky130_fd_pr__cap_mim_m3_1", width_um=side, length_um=side,
                plus=plus, minus=minus, pf=0)


def nfet(name, finger, length, fingers, drain, gate, source):
    return dict(name=name, kind="nfet", model="sky130_fd_pr__nfet_01v8", finger_width_um=finger, length_um=length,
                fingers=fingers, drain=drain, gate=gate, source=source, bulk="VSS")


arrays = json.loads((HERE / "arrays.json").read_text())
quad, pair = arrays["arrays"]
for device in quad["devices"]:
    device["units"] = 6
for device in pair["devices"][:2]:
    device["units"] = 22
quad["block_nets"] = {"LOP": "LO_GP", "LON": "LO_GN"}

devices = [
    resistor("RL_P", RES + "_5p73", 5.73, 18.07, "VDD", "IFP_INT", 6),
    resistor("RL_N", RES + "_5p73", 5.73, 18.07, "VDD", "IFN_INT", 6),
    resistor("R_DEG", RES, 50, 0.36, "SA", "SB", 2),
    capacitor("C_F", 38.6, "IFP_INT", "IFN_INT"),
    capacitor("C_IFP", 50, "IFP_INT", "IFP"),
    capacitor("C_IFN", 50, "IFN_INT", "IFN"),
    capacitor("C_RFP", 31.6, "RFP", "RF_GP"),
    capacitor("C_RFN", 31.6, "RFN", "RF_GN"),
    capacitor("C_LOP", 31.6, "LOP", "LO_GP"),
    capacitor("C_LON", 31.6, "LON", "LO_GN"),
    resistor("R_RFGP", RES + "_0p69", 0.69, 7, "VRFB", "RF_GP"),
    resistor("R_RFGN", RES + "_0p69", 0.69, 7, "VRFB", "RF_GN"),
    resistor("R_LOGP", RES + "_0p69", 0.69, 7, "VLOB", "LO_GP"),
    resistor("R_LOGN", RES + "_0p69", 0.69, 7, "VLOB", "LO_GN"),
    resistor("R_REF", RES + "_1p41", 1.41, 5.6, "VDD", "VTAIL"),
    nfet("MRC", 5, 0.15, 8, "VTAIL", "VRFB", "ND"),
    nfet("MREF", 10, 0.5, 2, "ND", "VTAIL", "VSS"),
    nfet("MCL", 0.42, 0.15, 1, "VTAIL", "VTAIL", "VDD"),
    resistor("R_RFB", RES + "_1p41", 1.41, 16.8, "VDD", "VRFB"),
    nfet("MRB", 5, 0.15, 2, "VRFB", "VRFB", "NT"),
    resistor("R_RFT", RES + "_1p41", 1.41, 6.6, "NT", "VSS"),
    resistor("R_LOB", RES + "_1p41", 1.41, 11.3, "VDD", "VLOB"),
    nfet("MLB", 5, 0.15, 1, "VLOB", "VLOB", "NQ"),
    resistor("R_LOA", RES + "_1p41", 1.41, 16, "NQ", "VSS"),
]
sizing = dict(kit="sky130", block="gilbert_mixer", generator="tests/cases/block_sizing.py", inputs={},
              arrays=[quad, pair], devices=devices, passives={"if_coupling": {"capacitance_pf": 5.0}})
(HERE / "block_sizing.json").write_text(json.dumps(sizing, indent=1))
