# ------------------------------------------------------------------
# ota_run.py: corner runs of the bandgap OTA benches
# ------------------------------------------------------------------

import argparse
import re
import shutil
import statistics
import sys
from pathlib import Path

from arolay import spice
from arolay.kits import sky130 as kit

BENCHES = Path(__file__).resolve().parent

# name: process, vdd (V), temp (C), res and cap corner
CORNERS = {
    "tt":          ("tt", 1.80,  50, "typ"),
    "ss_cold_low": ("ss", 1.62,   0, "high"),
    "ff_hot_high": ("ff", 1.98, 100, "low"),
    "ff_hot_1v62": ("ff", 1.62, 100, "typ"),
}

VCM     = (0.50, 0.80)          # V, input CM extremes
LOADS   = (5e-12, 10e-12, 15e-12, 24e-12)
SAMPLES = 40
SEED    = 1


# ---------------------------------------------------------------- runs
def corner_lines(corner, bias, mismatch=False, **params):
    process, vdd, temp, res = CORNERS[corner]
    lines = [*kit.models(spice.pdk_root(), process, res, res, mismatch=mismatch), f".temp {temp}",
             f".param vdd={vdd}", f".param ibias={bias * 1e-6:g}"]
    lines += [f".param {key}={value:g}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def run(bench, folder, netlist, corner_text, extra=()):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(netlist, folder / "ota.spice")
    (folder / "corner.spi").write_text(corner_text)
    for name, text in extra:
        (folder / name).write_text(text)
    output = spice.run(kit, (BENCHES / f"{bench}.sp").read_text(), folder, bench)
    found = {}
    for line in output.splitlines():
        match = re.fullmatch(r"\s*([a-z_][\w]*)\s*=\s*(\S+).*", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


def monte_carlo(folder, netlist, bias):
    samples = "\n".join(f"xs{i} vdd 0 cm o{i} o{i} pbias ota" for i in range(SAMPLES))
    prints = "\n".join(f"let s{i} = 1e3 * (v(o{i}) - v(cm))\necho \"s{i} = $&s{i}\"" for i in range(SAMPLES))
    text = corner_lines("tt", bias, mismatch=True) + f".option seed={SEED}\n"
    found = run("ota_mc", folder, netlist, text, [("ota_mc_samples.spi", samples + "\n"),
                                                   ("ota_mc_print.spi", prints + "\n")])
    offsets = [found[f"s{i}"] for i in range(SAMPLES)]
    return statistics.mean(offsets), statistics.stdev(offsets), offsets


# ---------------------------------------------------------------- report
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default="build/sky130A/spice/ota.spice")
    parser.add_argument("--out", default="build/ota/runs")
    parser.add_argument("--bias", type=float, default=0.6, help="current into the pbias diode, uA")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="default: every corner")
    args = parser.parse_args()
    out = Path(args.out)
    corners = args.corner or list(CORNERS)
    if args.bias <= 0:
        parser.error("--bias must be above 0 uA")
    print(f"bias {args.bias:g} uA")

    for corner in corners:
        for vcm in VCM:
            loop = run("ota_loop", out / corner / f"loop_{vcm:g}", args.netlist,
                       corner_lines(corner, args.bias, vcm=vcm, cl=10e-12))
            span = run("ota_range", out / corner / f"range_{vcm:g}", args.netlist,
                       corner_lines(corner, args.bias, vcm=vcm))
            print(f"{corner:12s} vcm={vcm:.2f} a0_db={loop['a0_db']:.1f} offset_mv={loop['offset_mv']:.4f} "
                  f"idd_ua={loop['idd_ua']:.3f} ugf_khz={loop['ugf_hz'] / 1e3:.1f} pm_deg={loop['pm_deg']:.1f} "
                  f"out_low={span['out_low']:.3f} out_high={span['out_high']:.3f} "
                  f"vd_050_uv={span['vd_050_uv']:.1f} vd_110_uv={span['vd_110_uv']:.1f}")
        for cl in LOADS:
            loop = run("ota_loop", out / corner / f"load_{cl * 1e12:g}p", args.netlist,
                       corner_lines(corner, args.bias, vcm=0.65, cl=cl))
            print(f"{corner:12s} cl={cl * 1e12:g}p ugf_khz={loop['ugf_hz'] / 1e3:.1f} pm_deg={loop['pm_deg']:.1f}")
        slew = run("ota_slew", out / corner / "slew", args.netlist, corner_lines(corner, args.bias, cl=10e-12))
        print(f"{corner:12s} rise_v_us={slew['rise_v_us']:.4f} fall_v_us={slew['fall_v_us']:.4f} "
              f"source_ua={slew['source_ua']:.3f} sink_ua={slew['sink_ua']:.3f}")

    # mismatch at tt only
    if "tt" not in corners:
        return 0
    mean, sigma, offsets = monte_carlo(out / "tt" / "mc", args.netlist, args.bias)
    print(f"mc tt samples={SAMPLES} seed={SEED} mean_mv={mean:.4f} sigma_mv={sigma:.4f} "
          f"min_mv={min(offsets):.4f} max_mv={max(offsets):.4f}")


if __name__ == "__main__":
    sys.exit(main())
