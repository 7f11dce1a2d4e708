import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
TYPICAL = ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt"

# name: fets, resistors, capacitors, vdd, vbat, temperature
CORNERS = {
    "ss_cold_high": ("ss", "high", "high", 1.98, 3.96, 0),
    "ss_hot_low": ("ss", "high", "high", 1.62, 3.24, 70),
    "ff_hot_low": ("ff", "low", "low", 1.62, 3.24, 70),
    "ss_rc_low": ("ss", "low", "low", 1.62, 3.24, 0),
    "ff_rc_high": ("ff", "high", "high", 1.98, 3.96, 70),
    "sf_cold_low": ("sf", "nom", "nom", 1.62, 3.24, 0),
    "fs_cold_low": ("fs", "nom", "nom", 1.62, 3.24, 0),
}

BENCHES = ["level_up_tb", "comparator_tb", "delay_cell_tb", "reference_tb", "strobe_gate_tb"]

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def models(fets, res, cap):
    rescap = f"res_{res}__cap_{cap}" if (res, cap) != ("nom", "nom") else "res_typical__cap_typical"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {PDK}/continuous/parameters_fet_{fets}.spice",
              f".include {PDK}/continuous/parameters_res_{res}.spice",
              f".include {PDK}/continuous/parameters_cap_{cap}.spice"]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {PDK}/continuous/models_{part}.spice")
    lines += [f".include {PDK}/corners/{fets}.spice",
              f".include {PDK}/corners/{fets}/specialized_cells.spice",
              f".include {PDK}/rescap/{rescap}.spice",
              f".include {PDK}/rescap/{rescap}__lin.spice"]
    return "\n".join(lines)


def deck(text, corner):
    fets, res, cap, vdd, vbat, temp = CORNERS[corner]
    if TYPICAL not in text:
        raise SystemExit(f"no typical .lib call to replace ({corner})")
    text = text.replace(TYPICAL, models(fets, res, cap))
    text, supplies = re.subn(r"^\.param vdd=1\.8 vbat=3\.6$", f".param vdd={vdd} vbat={vbat}", text, flags=re.M)
    text, temps = re.subn(r"^\.temp 27$", f".temp {temp}", text, flags=re.M)
    if supplies != 1 or temps != 1:
        raise SystemExit(f"supplies or temperature not found in the bench ({corner})")
    return text.replace("../../build/", os.path.abspath("build") + "/")


def run(bench, corner):
    folder = os.path.join("build", "crossed", bench, corner)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join("benches", "blocks", bench + ".sp")) as source:
        text = deck(source.read(), corner)
    with open(os.path.join(folder, "deck.sp"), "w") as out:
        out.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as out:
        out.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(os.path.join(folder, "log"), "w") as out:
        out.write(log)
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.split(" from=")[0].split(" at=")[0].split(" targ=")[0])
        if match:
            figures[match.group(1)] = float(match.group(2))
    failed = done.returncode != 0 or re.search(r"error|failed", log, re.I) is not None
    return bench, corner, figures, failed


def main():
    jobs = int(sys.argv[1]) if len(sys.argv) > 1 else os.cpu_count()
    pairs = [(bench, corner) for bench in BENCHES for corner in CORNERS]
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda pair: run(*pair), pairs))
    os.makedirs(os.path.join("build", "crossed"), exist_ok=True)
    broken = 0
    with open(os.path.join("build", "crossed", "figures.csv"), "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["bench", "corner", "figure", "value"])
        for bench, corner, figures, failed in results:
            if failed:
                broken += 1
                print(f"{bench} {corner}: the run failed, see build/crossed/{bench}/{corner}/log")
            for name, value in figures.items():
                if not name.startswith("t_"):
                    writer.writerow([bench, corner, name, f"{value:.6g}"])
    print(f"{len(results)} runs, {broken} failed; figures in build/crossed/figures.csv")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
