#!/usr/bin/env python3
"""Follower sizings side by side at the extreme corners, for the OTA trade-off record."""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
OUT = os.path.join(ROOT, "build/tradeoff")

# name: pair W, L; mirror unit W, L and units a side; tail fingers of 0.5 uA; tail capacitor
# W, L (none for 0)
SIZINGS = {
    "tail_2ua": (30, 2, (4, 2, 2), 4, (0, 0)),
    "pair_60um2": (30, 2, (4, 2, 2), 5, (0, 0)),
    "pair_40um2": (20, 2, (4, 2, 2), 5, (0, 0)),
    "pair_30um2": (15, 2, (4, 2, 2), 5, (0, 0)),
    "short_mirror": (15, 2, (4, 1, 2), 5, (0, 0)),
    "long_mirror": (15, 2, (4, 4, 2), 5, (0, 0)),
    "long_pair": (20, 3, (4, 4, 2), 5, (0, 0)),
    "short_pair": (30, 1, (4, 2, 2), 5, (0, 0)),
    "pair_30um2_tailcap": (15, 2, (4, 2, 2), 5, (8, 8)),
    "mirror_2x4_2": (20, 2, (4, 2, 2), 5, (7, 9)),
    "wide_mirror": (20, 2, (4, 2, 5), 5, (7, 9)),
    "mirror_2x4_1": (20, 2, (4, 1, 2), 5, (7, 9)),
    "mirror_3x4_1": (20, 2, (4, 1, 3), 5, (7, 9)),
    "mirror_5x4_1": (20, 2, (4, 1, 5), 5, (7, 9)),
    "mirror_6x4_1": (20, 2, (4, 1, 6), 5, (7, 9)),
    "mirror_4x4_1.5": (20, 2, (4, 1.5, 4), 5, (7, 9)),
    "mirror_8x4_0.5": (20, 2, (4, 0.5, 8), 5, (7, 9)),
    "chosen": (20, 2, (4, 1, 4), 5, (7, 9)),
}

CORNERS = {
    "ss_cold": ("ss", "high", -20, 1.7),
    "ff_hot": ("ff", "low", 70, 1.9),
    "tt": ("tt", "nom", 27, 1.8),
    "fs_hot": ("fs", "low", 70, 1.7),
}

FIGURES = ["gain_db", "ugf_mhz", "gm_us", "cguard_ff", "mirror_pole_mhz", "ci_ff",
           "headroom_mv", "error_mv", "span_mv", "residual_mv"]


def header(corner):
    process, rescap, temp, vdd = CORNERS[corner]
    pair = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}[rescap]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{rescap}.spice",
             f"continuous/parameters_cap_{rescap}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"rescap/{pair}.spice", f"rescap/{pair}__lin.spice"]
    lines = [f"* follower trade-off at {corner}"]
    lines += [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [f".include {KIT}/{name}" for name in files]
    lines += [".option reltol=1e-4 chgtol=1e-18", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def ota(pair_w, pair_l, mirror, fingers, tail_cap):
    junction = lambda w: f"ad={0.29 * w:g} as={0.29 * w:g} pd={2 * w + 0.58:g} ps={2 * w + 0.58:g}"
    lines = [".subckt ota inp inn out vbp vnw vdd vss"]
    lines += [f"xtail{k} tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 {junction(4)}" for k in range(fingers)]
    lines.append(f"xdecap vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 {junction(4)}")
    lines.append(f"xinp diode inp tail vnw sky130_fd_pr__pfet_01v8_lvt w={pair_w} l={pair_l} {junction(pair_w)}")
    lines.append(f"xinn out inn tail vnw sky130_fd_pr__pfet_01v8_lvt w={pair_w} l={pair_l} {junction(pair_w)}")
    unit_w, unit_l, units = mirror
    for k in range(units):
        lines.append(f"xmd{k} diode diode vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} {junction(unit_w)}")
        lines.append(f"xmo{k} out diode vss vss sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} {junction(unit_w)}")
    if tail_cap[0]:
        cap_w, cap_l = tail_cap
        lines.append(f"xtailcap vss tail vss vss sky130_fd_pr__nfet_01v8 w={cap_w} l={cap_l} {junction(cap_w)}")
    return "\n".join(lines) + "\n.ends\n"


# The follower in the counter cell with its real load. Small-signal figures come from the
# double-injection loop gain, the mirror copy and a sense source in series with the OTA input.
# The error is guard - int at int = 0.15 V, and the residual is guard - int 14.5 ns after a
# coarse swing return taken from guard.
DECK = """
.include {root}/spice/counter_cell.sp
.include {root}/spice/readout.sp
.include {root}/spice/column.sp
.include {root}/spice/bias.sp
.include ota.sp
.param inj=0 mirror=0 acin=0 level=0.15
vsupply vdd 0 {{vdd}}
vnwell vnw 0 {{vdd}}
iiref iref 0 1u
riref iref 0 100meg
xbias iref vbp vq vdd 0 bias
vrstsrc vrst 0 dc {{level}} ac {{acin}}
vrefl vrefl 0 0.2
vrefh vrefh 0 0.3
vclear clear 0 pwl(0 {{vdd}} 50n {{vdd}} 51n 0)
vrange range 0 {{vdd}}
vhold hold 0 {{vdd}}
vxfer xfer 0 0
vswl swl 0 pwl(0 {{vdd}} 100n {{vdd}} 100.3n 0 205n 0 205.3n {{vdd}})
vswh swh 0 pwl(0 0 101n 0 101.3n {{vdd}} 204n {{vdd}} 204.3n 0)
vsel sel 0 {{vdd}}
xcell hold xfer swh swl clear range vrst vrefl vrefh int guard vnw vdd 0 counter_cell
vsense int intota 0
xota intota guard out vbp vnw vdd 0 ota
vprobe guard out dc 0 ac {{(1-mirror)*(1-inj)*(1-acin)}}
iprobe 0 guard dc 0 ac {{(1-mirror)*inj}}
xreadout int sel col 0 readout
xcolumn col vbp vdd column
cwguard guard 0 2f
cwguardwell guard vnw 19f
cwvrstwell vrst vnw 5f
cwint int 0 2f
cwcol col 0 300f
vlevel level 0 0.35
vmirrorp inpm level dc 0 ac {{0.5*mirror}}
vmirrorn innm level dc 0 ac {{0.5*mirror}} 180
vmirrorout outm level dc 0
xotamirror inpm innm outm vbp vnw vdd 0 ota

.control
set num_threads=1
op
let headroom_mv = 1000*(v(xota.tail) - v(xota.diode))
print headroom_mv
ac dec 40 1k 1g
let tv = -v(out)/v(guard)
alterparam inj = 1
reset
ac dec 40 1k 1g
let ia = -i(vprobe)
let t = (ac1.tv*(-ia/(ia + 1)) - 1)/(ac1.tv + (-ia/(ia + 1)) + 2)
let tdb = db(t)
meas ac gain_db find tdb at=1k
meas ac ugf_hz when tdb=0
alterparam inj = 0
alterparam mirror = 1
reset
ac dec 40 1k 1g
let gm_db = db(i(vmirrorout))
meas ac gm_low_db find gm_db at=1k
let gm_pole_db = gm_low_db + 20*log10(0.7906)
meas ac pole_hz when gm_db=$&gm_pole_db fall=1
alterparam mirror = 0
alterparam acin = 1
reset
ac lin 1 100k 100k
let ci_ff = imag(i(vsense))/(2*pi*100e3)*1e15
print ci_ff
alterparam acin = 0
reset
dc vrstsrc 0.15 0.56 0.01
let error = 1000*(v(guard) - v(int))
let span_mv = vecmax(error) - vecmin(error)
let error_mv = error[0]
print span_mv error_mv
reset
tran 0.05n 240n
let error = 1000*(v(guard) - v(int))
meas tran settled find error at=203n
meas tran late find error at=218.5n
let residual_mv = late - settled
let ugf_mhz = ac2.ugf_hz/1e6
let gm_us = 10^(ac3.gm_low_db/20)*1e6
let cguard_ff = gm_us/(2*pi*ugf_mhz)*1e3
let mirror_pole_mhz = ac3.pole_hz/1e6
let gain_db = ac2.gain_db
print gain_db ugf_mhz gm_us cguard_ff mirror_pole_mhz residual_mv
.endc
.end
"""


def run(name, corner):
    folder = os.path.join(OUT, name, corner)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "ota.sp"), "w") as handle:
        handle.write(ota(*SIZINGS[name]))
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(header(corner) + DECK.format(root=ROOT))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    values = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M))
    missing = [figure for figure in FIGURES if figure not in values]
    if result.returncode or missing:
        raise RuntimeError(f"{name} at {corner}: ngspice exit {result.returncode}, missing {missing}; see {folder}/run.log")
    return [float(values[figure]) for figure in FIGURES]


def main():
    corners = sys.argv[1:] or ["ss_cold", "ff_hot"]
    jobs = int(os.environ.get("JOBS", "2"))
    with ThreadPoolExecutor(jobs) as pool:
        futures = {(name, corner): pool.submit(run, name, corner) for name in SIZINGS for corner in corners}
    print("| sizing | pair | mirror | tail uA | tail cap | corner | " + " | ".join(FIGURES) + " |")
    print("|" + "---|" * (6 + len(FIGURES)))
    for (name, corner), future in futures.items():
        pair_w, pair_l, (unit_w, unit_l, units), fingers, tail_cap = SIZINGS[name]
        cap = f"{tail_cap[0]}/{tail_cap[1]}" if tail_cap[0] else "none"
        figures = " | ".join(f"{value:.3g}" for value in future.result())
        mirror = f"{units} x {unit_w}/{unit_l}"
        print(f"| {name} | {pair_w}/{pair_l} | {mirror} | {fingers / 2:g} | {cap} | {corner} | {figures} |")


if __name__ == "__main__":
    main()
