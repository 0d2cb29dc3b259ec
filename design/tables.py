#!/usr/bin/env python3
"""Writes the gm/ID, npn13G2 and inverter delay tables in design/tables/ for one corner."""

import argparse
import csv
import os
import subprocess
import tempfile
from pathlib import Path

PDK = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2"
MODELS = PDK + "/libs.tech/ngspice/models"
OSDI = PDK + "/libs.tech/ngspice/osdi"
STDCELL = PDK + "/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OUT = Path(__file__).resolve().parent / "tables"

CORNERS = {
    "tt": dict(mos="mos_tt", res="res_typ", cap="cap_typ", hbt="hbt_typ", temp=27, vdd=1.2, vdd33=3.3),
    "slow": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs", temp=125, vdd=1.14, vdd33=3.135),
    "fast": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", hbt="hbt_bcs", temp=-40, vdd=1.26, vdd33=3.465),
}

# device, polarity, minimum L in um, supply name
MOS = [
    ("sg13_lv_nmos", 1, 0.13, "vdd"),
    ("sg13_lv_pmos", -1, 0.13, "vdd"),
    ("sg13_hv_nmos", 1, 0.45, "vdd33"),
    ("sg13_hv_pmos", -1, 0.40, "vdd33"),
]
WIDTH = 10.0
NPN_LE = 0.96


def header(corner):
    c = CORNERS[corner]
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib {c['mos']}",
        f".lib {MODELS}/cornerMOShv.lib {c['mos']}",
        f".lib {MODELS}/cornerRES.lib {c['res']}",
        f".lib {MODELS}/cornerCAP.lib {c['cap']}",
        f".lib {MODELS}/cornerHBT.lib {c['hbt']}",
        f".temp {c['temp']}",
        f".options savecurrents=0",
    ])


def run(deck, workdir):
    path = Path(workdir) / "deck.sp"
    path.write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(workdir))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, env=env,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return result.stdout


def read_columns(path):
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    names = rows[0]
    return {name: [float(row[i]) for row in rows[1:]] for i, name in enumerate(names)}


def mos_table(device, sign, lmin, supply, corner, workdir):
    c = CORNERS[corner]
    vmax = c[supply]
    rows = []
    for factor in (1, 2, 4):
        length = lmin * factor
        area = WIDTH * 0.29
        inst = "n.xm.n" + device
        deck = f"""* {device} gm/ID sweep
{header(corner)}
vg g 0 0
vd d 0 {sign * vmax / 2}
xm d g 0 0 {device} w={WIDTH}u l={length:.3f}u ng=1 as={area:.3f}p ad={area:.3f}p ps={2 * (WIDTH + 0.29):.2f}u pd={2 * (WIDTH + 0.29):.2f}u
.control
save @{inst}[ids] @{inst}[gm] @{inst}[gds] @{inst}[fug]
dc vg 0 {sign * vmax} {sign * (0.01 if supply == "vdd" else 0.02)}
set wr_singlescale
set wr_vecnames
wrdata out.txt @{inst}[ids] @{inst}[gm] @{inst}[gds] @{inst}[fug]
.endc
.end
"""
        run(deck, workdir)
        data = read_columns(Path(workdir) / "out.txt")
        keys = list(data)
        vgs, ids, gm, gds, fug = (data[k] for k in keys)
        for i in range(len(vgs)):
            current = abs(ids[i])
            if current < 1e-12:
                continue
            rows.append([f"{length:.2f}", f"{abs(vgs[i]):.3f}", f"{gm[i] / current:.3f}",
                         f"{current / WIDTH * 1e6:.5g}", f"{fug[i] / 1e9:.4g}",
                         f"{gds[i] / current:.4g}"])
    name = device.replace("sg13_", "")
    write(name, corner, ["l_um", "vgs_v", "gm_id", "id_w_ua_um", "ft_ghz", "gds_id"], rows,
          f"W {WIDTH} um, |VDS| {vmax / 2:.3f} V, VSB 0")


def npn_table(corner, workdir):
    inst = "q.xq.qnpn13g2"
    vce = 1.2
    values = " ".join(f"{0.6 + 0.005 * k:.3f}" for k in range(81))
    deck = f"""* npn13G2 sweep
{header(corner)}
vb b 0 dc 0.6 ac 1
vc c 0 {vce}
xq c b 0 0 npn13G2 Nx=1 le={NPN_LE}u
.control
foreach vbe {values}
  alter vb dc = $vbe
  op
  let ic = @{inst}[ic]
  let ib = @{inst}[ib]
  set icv = $&ic
  set ibv = $&ib
  ac dec 1 1e7 1e10
  let h21 = abs(i(vc) / i(vb))
  echo "$vbe $icv $ibv $&h21" >> out.txt
  destroy all
end
.endc
.end
"""
    (Path(workdir) / "out.txt").write_text("")
    run(deck, workdir)
    rows = []
    for line in (Path(workdir) / "out.txt").read_text().splitlines():
        vbe, ic, ib, *h21 = (float(x) for x in line.replace("\"", "").split())
        if ic < 1e-9:
            continue
        beta = ic / ib
        # lowest decade on the -20 dB/decade slope
        decade = next((k for k, gain in enumerate(h21) if gain < beta / 5), len(h21) - 1)
        ft = h21[decade] * 1e7 * 10 ** decade
        rows.append([f"{ic * 1e6:.5g}", f"{vbe:.4f}", f"{beta:.1f}", f"{ft / 1e9:.4g}"])
    write("npn13g2", corner, ["ic_ua", "vbe_v", "beta", "ft_ghz"], rows,
          f"Nx 1, le {NPN_LE} um, VCE {vce} V, ft as f |h21| in the first decade where |h21| is under beta/5")


def inverter_table(corner, workdir):
    c = CORNERS[corner]
    vdd = c["vdd"]
    rows = []
    for cell in ("sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4"):
        for fanout in range(1, 9):
            loads = "\n".join(f"xl{k} o{k} y vdd 0 {cell}" for k in range(fanout))
            deck = f"""* {cell} fanout {fanout}
{header(corner)}
.include {STDCELL}
vs vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 100p 30p 30p 1n 2n)
xdrive a in vdd 0 {cell}
xdut y a vdd 0 {cell}
{loads}
.control
tran 1p 2.2n
meas tran tphl trig v(a) val={vdd / 2} rise=1 targ v(y) val={vdd / 2} fall=1
meas tran tplh trig v(a) val={vdd / 2} fall=1 targ v(y) val={vdd / 2} rise=1
echo "result $&tphl $&tplh" > out.txt
.endc
.end
"""
            run(deck, workdir)
            _, tphl, tplh = (Path(workdir) / "out.txt").read_text().split()
            tphl, tplh = float(tphl), float(tplh)
            rows.append([cell, fanout, f"{tphl * 1e12:.1f}", f"{tplh * 1e12:.1f}",
                         f"{(tphl + tplh) / 2e12 * 1e24:.1f}"])
    write("inverter_delay", corner, ["cell", "fanout", "tphl_ps", "tplh_ps", "tpd_ps"], rows,
          f"VDD {vdd} V, driven by the same cell from a 30 ps edge")


def write(name, corner, columns, rows, note):
    OUT.mkdir(exist_ok=True)
    path = OUT / f"{name}_{corner}.csv"
    c = CORNERS[corner]
    with path.open("w", newline="") as handle:
        handle.write(f"# generated by design/tables.py, corner {corner} ({c['temp']} C), {note}\n")
        writer = csv.writer(handle)
        writer.writerow(columns)
        writer.writerows(rows)
    print(f"wrote {path} ({len(rows)} rows)")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", nargs="?", default="tt", choices=sorted(CORNERS))
    corner = parser.parse_args().corner
    with tempfile.TemporaryDirectory() as workdir:
        Path(workdir, ".spiceinit").write_text("\n".join([
            "set num_threads=1",
            "set ng_nomodcheck",
            f"osdi {OSDI}/psp103.osdi",
            f"osdi {OSDI}/r3_cmc.osdi",
            f"osdi {OSDI}/mosvar.osdi",
        ]) + "\n")
        for device, sign, lmin, supply in MOS:
            mos_table(device, sign, lmin, supply, corner, workdir)
        npn_table(corner, workdir)
        inverter_table(corner, workdir)


if __name__ == "__main__":
    main()
