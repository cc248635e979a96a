"""The devices stage: EKV fits of every distinct device of the cells.

    sweeps.py    the device set from the cell netlists; one sweep deck per (corner, device class)
                 (decks/device_sweeps.sp.j2): Id-Vg at each Vds, Id-Vd at several Vg
    ekv.py       "Subthreshold MOS for Ultra-Low Power": UT with its constants and EKV (1.1)/(1.8)
                 (section 1.2.1), S (1.52) (section 1.4.1), SNM (1.74)-(1.76) (section 1.4.3)
    fit.py       lmfit fits of (1.1) per (device, temperature, Vds) on the domain; S_min, eta
    playback.py  the fits against a fresh run at points no fit saw (Id-Vg offsets, one Id-Vd)
    stage.py     the stage as the main job runs it
    report.py    report/devices.tsv, devices_idvd.tsv, devices_snm.tsv, PNGs, baseline rows
    checks.py    the gates (tolerances.toml [gates.devices])

The independent cross-check of n is a deck of its own: independent.subthreshold_n.
"""
