"""Outputs of the devices stage: report/devices.tsv (a row per device, temperature and Vds),
report/devices_idvd.tsv (the Id-Vd playback), report/devices_snm.tsv (the analytic SNM of the
inverters, (1.74)-(1.76)), one PNG per device class, summary lines, and the fitted parameters
as baseline rows (tolerance class device_fit)."""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from ..provenance import record
from ..tolerances import gates
from . import ekv, sweeps as sw
from .stage import BASE_TEMP_C, DeviceResult, extrapolated, n_s

DEVICES_TSV = "devices.tsv"
IDVD_TSV = "devices_idvd.tsv"
SNM_TSV = "devices_snm.tsv"
COLUMNS = ("device", "model", "w_um", "l_um", "corner", "temp_c", "model_temp", "vds_v", "IS_a", "VT0_v", "n",
           "n_S", "n_vs_n_S_pct", "n_in_range", "S_min_mV_dec", "vg_S_min_v", "eta", "eta_at_a", "domain_vg_v",
           "domain_points", "IF_top", "IR_top", "worst_err_fit", "worst_err_unseen", "worst_err_unseen_weak",
           "worst_err_unseen_moderate", "unseen_points", "used_by")
IDVD_COLUMNS = ("device", "corner", "temp_c", "vg_v", "domain_vds_v", "points", "worst_err_unseen",
                "worst_err_unseen_weak", "worst_err_unseen_moderate", "points_weak", "points_moderate")
SNM_COLUMNS = ("cell", "corner", "temp_c", "vdd_v", "nmos", "pmos", "n_nmos", "n_pmos", "eta_nmos", "eta_pmos",
               "n", "eta", "D", "SNM0_v", "SNM0_crude_v", "bench_SNM_v", "bench_minus_SNM0_mv")
SNM_MAX_VDD_V = 0.40            # the analytic SNM at the supplies the bench characterises in subthreshold
# baseline rows: (column, table name, unit)
FITTED = (("IS_a", "IS", "A"), ("VT0_v", "VT0", "V"), ("n", "n", "1"))


def _g(x, fmt: str = ".6g") -> str:
    return "-" if x is None or (isinstance(x, float) and math.isnan(x)) else format(x, fmt)


def device_rows(res: DeviceResult) -> list[dict]:
    """One row per (device, temperature, Vds) that has a fit; n_in_range by [gates.devices] n_min,
    n_max ("Subthreshold MOS for Ultra-Low Power", section 1.2.1, below (1.1): n "usually between 1
    and 1.5")."""
    g = gates()["devices"]
    rows = []
    for k in res.kinds:
        for t in res.temps[k]:
            eta = res.eta.get((k, t), (float("nan"), float("nan")))
            for vds in sw.vds_list(res.vdd_v):
                f = res.fits.get((k, t, vds))
                if f is None:
                    continue
                ns = n_s(res, (k, t, vds))
                p = res.played.get((k, t, vds), {})
                rows.append(dict(
                    device=k.name, model=k.model, w_um=k.w_um, l_um=k.l_um, corner=res.corner, temp_c=t,
                    model_temp="extrapolated" if extrapolated(t) else "in range", vds_v=vds, IS_a=f.is_a,
                    VT0_v=f.vt0_v, n=f.n, n_S=ns, n_vs_n_S_pct=100 * (f.n - ns) / ns,
                    n_in_range="yes" if g["n_min"] <= f.n <= g["n_max"] else "NO",
                    S_min_mV_dec=f.s_min_mv_dec, vg_S_min_v=f.vg_s_min_v,
                    eta=eta[0], eta_at_a=eta[1], domain_vg_v=f"{f.vg_lo_v:.4f}..{f.vg_hi_v:.4f}",
                    domain_points=f.points, IF_top=f.if_top, IR_top=f.ir_top, worst_err_fit=f.worst_err_fit,
                    worst_err_unseen=p.get("worst", float("nan")),
                    worst_err_unseen_weak=p.get("weak", float("nan")),
                    worst_err_unseen_moderate=p.get("moderate", float("nan")), unseen_points=p.get("points", 0),
                    used_by=" ".join(k.used_by)))
    return rows


def idvd_rows(res: DeviceResult) -> list[dict]:
    rows = []
    for (k, t), (vg, e) in res.idvd.items():
        rows.append(dict(device=k.name, corner=res.corner, temp_c=t, vg_v=vg,
                         domain_vds_v=f"{e['vds_lo_v']:.4f}..{e['vds_hi_v']:.4f}", points=e["points"],
                         worst_err_unseen=e["worst"], worst_err_unseen_weak=e["weak"],
                         worst_err_unseen_moderate=e["moderate"], points_weak=e["points_weak"],
                         points_moderate=e["points_moderate"]))
    return rows


def inverters(cells) -> list:
    """(cell, NMOS kind key, PMOS kind key) of each inverter whose NMOS all share one (model, W,
    L) and PMOS likewise: the gate the chapter's SNM analysis (1.65)-(1.76) is written for."""
    out = []
    for c in cells:
        if len(c.inputs) != 1 or len(c.outputs) != 1 or c.function(c.outputs[0]) != f"(!{c.inputs[0]})":
            continue
        ns = {(d.model, d.w_um, d.l_um) for d in c.devices if d.is_nmos}
        ps = {(d.model, d.w_um, d.l_um) for d in c.devices if not d.is_nmos}
        if len(ns) == 1 and len(ps) == 1:
            out.append((c, ns.pop(), ps.pop()))
    return out


def snm_rows(res: DeviceResult, cells, supplies_v: list[float], bench: dict | None = None) -> list[dict]:
    """Analytic SNM0 (1.74)-(1.75) and its crude form (1.76) of each inverter at each supply up
    to SNM_MAX_VDD_V,
    from the fitted n (Vds 50 mV) and eta of its NMOS and PMOS at BASE_TEMP_C. The chapter takes
    n and eta equal for both devices ((1.65) ff.); we take their means and list both. Beside it
    the bench's gate-pair SNM there (the Vmin stage, bench = {(cell, corner, temp_c): CellSNM}), and
    the difference: reported, not a gate (the estimate assumes equal n and eta, no DIBL spread)."""
    by_key = {(k.model, k.w_um, k.l_um): k for k in res.kinds}
    rows = []
    for cell, nk, pk in inverters(cells):
        kn, kp = by_key.get(nk), by_key.get(pk)
        keys = [(kn, BASE_TEMP_C, sw.VDS_LOW_V), (kp, BASE_TEMP_C, sw.VDS_LOW_V)]
        if kn is None or kp is None or not all(key in res.fits for key in keys) \
                or not all((k, BASE_TEMP_C) in res.eta for k in (kn, kp)):
            continue
        n_n, n_p = res.fits[keys[0]].n, res.fits[keys[1]].n
        e_n, e_p = res.eta[(kn, BASE_TEMP_C)][0], res.eta[(kp, BASE_TEMP_C)][0]
        n, eta, ut = (n_n + n_p) / 2, (e_n + e_p) / 2, ekv.ut_v(BASE_TEMP_C)
        measured = (bench or {}).get((cell.name, res.corner, float(BASE_TEMP_C)))
        for vdd in (v for v in supplies_v if v <= SNM_MAX_VDD_V + 1e-9):
            snm0 = ekv.snm0_v(vdd, n, eta, ut)
            got = measured.snm_at(vdd) if measured is not None and vdd >= measured.vmin_v else None
            rows.append(dict(cell=cell.name, corner=res.corner, temp_c=BASE_TEMP_C, vdd_v=vdd, nmos=kn.name,
                             pmos=kp.name, n_nmos=n_n, n_pmos=n_p, eta_nmos=e_n, eta_pmos=e_p, n=n, eta=eta,
                             D=ekv.snm_d(n, eta), SNM0_v=snm0, SNM0_crude_v=ekv.snm0_crude_v(vdd, eta),
                             bench_SNM_v=got if got is not None else (
                                 "below Vmin" if measured is not None else "not run (no Vmin stage there)"),
                             bench_minus_SNM0_mv=1e3 * (got - snm0) if got is not None else "-"))
    return rows


def write_tsv(rows: list[dict], columns: tuple, path: Path, header: str, comments: list[str] = ()) -> Path:
    """# header, the comment lines (devices.tsv: the stage's provenance), the columns, the rows."""
    lines = [f"# {header}", *comments, "\t".join(columns)]
    lines += ["\t".join(v if isinstance(v, str) else _g(v) for v in (r[c] for c in columns)) for r in rows]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def read_tsv(path: Path, columns: tuple = COLUMNS) -> list[dict]:
    """The rows of one of these tables (devices.tsv by default) as text by column, comment lines
    skipped; ValueError naming file and line for a row with the wrong field count or a header
    that is not `columns`."""
    lines = [(n, ln) for n, ln in enumerate(Path(path).read_text().splitlines(), 1) if not ln.startswith("#")]
    if not lines or tuple(lines[0][1].split("\t")) != columns:
        raise ValueError(f"{path}:{lines[0][0] if lines else 1}: not a {Path(path).name} of this version: its "
                         f"columns must be {' '.join(columns)}")
    out = []
    for n, ln in lines[1:]:
        f = ln.split("\t")
        if len(f) != len(columns):
            raise ValueError(f"{path}:{n}: expected {len(columns)} tab-separated fields, got {len(f)}")
        out.append(dict(zip(columns, f)))
    return out


def is_devices_tsv(path: Path) -> bool:
    try:
        with open(path) as fh:
            for ln in fh:
                if not ln.startswith("#"):
                    return ln.startswith("device\tmodel\t")
    except (OSError, UnicodeDecodeError):
        return False
    return False


def library(corner: str) -> str:
    """The devices stage's name as a library of the baseline: devices__<corner>."""
    return f"devices__{corner}"


def baseline_key(row: dict) -> tuple:
    """(library, cell, arc) of a device row in a baseline: devices__<corner>, the device, and
    '<temp> C Vds <vds> V'."""
    return (library(row["corner"]), row["device"],
            f"{float(row['temp_c']):g} C Vds {float(row['vds_v']):g} V")


def write_outputs(res: DeviceResult, cells, supplies_v: list[float], report_dir: Path,
                  provenance: dict | None = None, bench_snm: dict | None = None) -> dict:
    """devices.tsv (with the stage's provenance record), devices_idvd.tsv, devices_snm.tsv and the
    PNGs; returns the row lists."""
    rows, idvd, snm = device_rows(res), idvd_rows(res), snm_rows(res, cells, supplies_v, bench_snm)
    write_tsv(rows, COLUMNS, report_dir / DEVICES_TSV,
              "EKV (1.1) fits per device, temperature and Vds (guardbandwatch.devices); errors: model/"
              "measured - 1; unseen: a fresh run on the 2.5 mV offset points inside the domain",
              record.tsv_lines(library(res.corner), provenance) if provenance else [])
    write_tsv(idvd, IDVD_COLUMNS, report_dir / IDVD_TSV,
              "Id-Vd playback at a gate voltage no sweep used: (1.1) with the fits' parameters interpolated "
              "in Vds, against a fresh run, inside the domain (IF <= 1, bulk current <= 1 % of Id)")
    write_tsv(snm, SNM_COLUMNS, report_dir / SNM_TSV,
              "analytic SNM of the inverters in subthreshold, \"Subthreshold MOS for Ultra-Low Power\", "
              "section 1.4.3, (1.74)-(1.75) and (1.76), from the fitted n (Vds 50 mV) and eta")
    for model, df in res.measured.items():
        plot_class(res, model, df, report_dir / f"devices_{sw.short_model(model)}.png")
    return {"devices": rows, "idvd": idvd, "snm": snm}


def summary_lines(res: DeviceResult, out: dict) -> list[str]:
    rows, g = out["devices"], gates()["devices"]
    lines = [f"  devices: {len(res.kinds)} distinct devices, {len(rows)} fits (device, temperature, Vds), "
             f"{res.ngspice_runs} ngspice processes, wall {res.wall_s:.1f} s"]
    for r in rows:
        if r["vds_v"] in (sw.VDS_LOW_V, res.vdd_v) or r["n_in_range"] != "yes":
            lines.append(f"    {r['device']} {r['temp_c']:g} C Vds {r['vds_v']:g} V: n {r['n']:.4f}, n_S {r['n_S']:.4f} "
                         f"({r['n_vs_n_S_pct']:+.2f} %), S_min {r['S_min_mV_dec']:.2f} mV/dec, eta {r['eta']:.4f}, "
                         f"IF top {r['IF_top']:.3f}, worst fit {100 * r['worst_err_fit']:+.2f} %, unseen "
                         f"{100 * r['worst_err_unseen']:+.2f} %"
                         + ("" if r["n_in_range"] == "yes" else f"  n OUTSIDE [{g['n_min']:g}, {g['n_max']:g}]")
                         + (f"  ({r['model_temp']}: outside -40..125 C)" if r["model_temp"] != "in range" else ""))
    for r in out["idvd"]:
        lines.append(f"    {r['device']} {r['temp_c']:g} C Id-Vd at Vg {r['vg_v']:g} V: worst unseen "
                     f"{100 * r['worst_err_unseen']:+.2f} % over {r['points']} points")
    for r in out["snm"]:
        lines.append(f"    SNM0 (1.74) {r['cell']} at {r['vdd_v']:g} V: {1e3 * r['SNM0_v']:.1f} mV (n {r['n']:.3f}, "
                     f"eta {r['eta']:.4f}; crude (1.76) {1e3 * r['SNM0_crude_v']:.1f} mV); bench SNM: "
                     + (f"{1e3 * r['bench_SNM_v']:.1f} mV ({r['bench_minus_SNM0_mv']:+.1f} mV)"
                        if isinstance(r["bench_SNM_v"], float) else r["bench_SNM_v"]))
    return lines


def plot_class(res: DeviceResult, model: str, df, path: Path) -> Path:
    """One PNG per device class: per (device, temperature) a column, log Id-Vg data and fit at
    the low Vds, 0.4 V and the supply with each fit's domain shaded, residuals below."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    cols = [(k, t) for k in res.kinds if k.model == model for t in res.temps[k]]
    fig, axes = plt.subplots(2, len(cols), figsize=(4.2 * len(cols), 6.4), squeeze=False,
                             gridspec_kw={"height_ratios": [2.2, 1]}, sharex="col")
    shown = (sw.VDS_LOW_V, sw.VDS_DIBL_V, res.vdd_v)
    colors = dict(zip(shown, ("tab:blue", "tab:green", "tab:red")))
    for c, (k, t) in enumerate(cols):
        top, bot = axes[0, c], axes[1, c]
        for vds in shown:
            f = res.fits.get((k, t, vds))
            g = sw.curve(df, k.name, t, "id_vg", vds)
            vg, i_d = g["vg_v"].to_numpy(), g["id_a"].to_numpy()
            top.semilogy(vg, np.maximum(i_d, 1e-18), ".", ms=2, color=colors[vds], label=f"Vds {vds:g} V")
            if f is None:
                continue
            top.axvspan(f.vg_lo_v, f.vg_hi_v, color=colors[vds], alpha=0.08)
            bot.axvspan(f.vg_lo_v, f.vg_hi_v, color=colors[vds], alpha=0.08)
            x = np.linspace(vg[0], vg[-1], 600)
            top.semilogy(x, np.maximum(f.current_a(x), 1e-18), "-", lw=0.9, color=colors[vds])
            dom = f.inside(vg, i_d, g["ib_a"].to_numpy())
            bot.plot(vg[dom], 100 * (f.current_a(vg[dom]) / i_d[dom] - 1), ".-", ms=2, lw=0.6, color=colors[vds])
        top.set_ylim(1e-15, None)
        top.set_title(f"{k.name}, {t:g} C" + (" (extrapolated)" if extrapolated(t) else ""), fontsize=9)
        top.grid(True, which="major", alpha=0.3)
        bot.grid(True, alpha=0.3)
        bot.axhline(0, color="k", lw=0.5)
        bot.set_xlabel("|Vgs| (V)")
        if c == 0:
            top.set_ylabel("|Id| (A)")
            bot.set_ylabel("fit / data - 1 (%)")
            top.legend(fontsize=7, loc="lower right")
    fig.suptitle(f"{model}, corner {res.corner}: Id-Vg (dots) and EKV (1.1) fits (lines)\n"
                 f"domain shaded: bulk current <= 1 % of Id, IF <= 1", fontsize=10)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return path
