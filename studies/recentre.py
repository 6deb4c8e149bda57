import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BASES = {c: f"{ROOT}/build/corners/spec" for c in ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]}
for c in ["ss_cold_low_rc", "ff_hot_low_vdd", "ff_cold_high_rc", "sf_cold", "fs_cold", "sf_hot", "fs_hot"]:
    BASES[c] = f"{ROOT}/build/crossings/spec"
INIT = f"{ROOT}/build/corners/spice/.spiceinit"

POST = {
    "sp": "python3 -m clinicfold.sparams {d}/wide.s2p {d}/band.s2p --f0 2.44e9 --band 2.4e9 2.4835e9",
    "noise": "python3 -m clinicfold.noise {d}/noise.raw --freq 2.44e9",
    "twotone": "python3 -m clinicfold.twotone {d}/twotone.raw --node 'v(rf_out)' --f1 2.42e9 --f2 2.46e9 --pin -45 --window 50e-9",
    "blocker": "python3 -m clinicfold.blocker {d}/blocker.raw {d}/reference.raw --node 'v(rf_out)' --wanted 2.44e9 --blocker 2.40e9 --pin -60 --window 50e-9",
    "mode_change": "python3 -m clinicfold.mode_change {d}/mode_change.raw --node 'v(rf_out)' --freq 2.44e9 --pin -45 --edge 30e-9",
    "powerup": "python3 -m clinicfold.tone {d}/powerup.raw --node 'v(rf_out)' --freq 2.44e9 --pin -45 --start 5.01e-6 --stop 5.035e-6 --step 5e-12",
}

M2 = re.compile(r"^(X\d+ (?:tank gate2 fold|fold gate2 tank) nw sky130_fd_pr__pfet_01v8 .*)$", re.M)
REFP = re.compile(r"^(X\d+ (?:vdd iref_p iref_p|iref_p iref_p vdd) nw sky130_fd_pr__pfet_01v8 .*)$", re.M)
M1 = re.compile(r"^(X\d+ (?:src rf_pad fold|fold rf_pad src) pw sky130_fd_pr__nfet_01v8_lvt .*)$", re.M)
REFN = re.compile(r"^(X\d+ (?:vss iref_n iref_n|iref_n iref_n vss) pw sky130_fd_pr__nfet_01v8_lvt .*)$", re.M)


def scale_m(line, k):
    m = re.search(r" m=(\S+) mult=(\S+)", line)
    if m:
        n = float(m.group(1)) * k
        return line[:m.start()] + f" m={n:g} mult={n:g}" + line[m.end():]
    return line + f" m={k:g} mult={k:g}"


def scale_c(text, name, k):
    return re.sub(rf"^({name} \S+ \S+ )(\S+)$", lambda m: m.group(1) + f"{float(m.group(2))*k:.6g}", text, flags=re.M)


def edit_cells(text, v):
    k2 = v.get("m2", 1.0)
    kp = v.get("refp", k2)
    k1 = v.get("m1", 1.0)
    kn = v.get("refn", 1.0)
    text = M2.sub(lambda m: scale_m(m.group(1), k2), text)
    text = REFP.sub(lambda m: scale_m(m.group(1), kp), text)
    text = M1.sub(lambda m: scale_m(m.group(1), k1), text)
    text = REFN.sub(lambda m: scale_m(m.group(1), kn), text)
    # wiring that grows with M2
    for c in ["Cw0", "Cw8", "Cw22", "Cw17", "Cw3", "Cw162"]:
        text = scale_c(text, c, k2)
    for c in ["Cw7", "Cw6", "Cw179"]:
        text = scale_c(text, c, k1)
    if v.get("nw_open"):
        text = re.sub(r"^X\d+ net_7_465_111_84 vdd vss sky130_fd_pr__res_high_po_0p35 l=16\n", "", text, flags=re.M)
    if "rp2" in v:
        text = re.sub(r"^(X\d+ vss tapp vss sky130_fd_pr__res_high_po_0p35) l=\S+$", rf"\1 l={v['rp2']}", text, flags=re.M)
    if "rn1" in v:
        text = re.sub(r"^(X\d+ net_5_805_97_84 (?:vdd|tapn) vss sky130_fd_pr__res_high_po_0p35) l=2$", rf"\1 l={v['rn1']}", text, flags=re.M)
    if "cfold" in v:
        text = re.sub(r"^(X\d+ fold vss sky130_fd_pr__cap_mim_m3_1) l=\S+ w=\S+", rf"\1 l={v['cfold']} w={v['cfold']}", text, flags=re.M)
    return text


def edit_run(text, v):
    for coil in ["lg", "ls", "lm", "lo"]:
        if coil in v:
            text = re.sub(rf"^(x{coil} \S+ \S+ coil ind=)\S+", rf"\g<1>{v[coil]}", text, flags=re.M)
    for name in ("iref_n", "iref_p"):
        key = name.replace("_", "")
        if key in v:
            text = re.sub(rf"({name}=\{{)\S+?u(\*iref_scale\}})", rf"\g<1>{v[key]}u\2", text)
    k2 = v.get("m2", 1.0)
    text = re.sub(r"(xdnw vss nw \S+ area=)(\S+) perim=(\S+)", lambda m: f"{m.group(1)}{float(m.group(2))*(0.3+0.7*k2):.2f} perim={float(m.group(3))*(0.5+0.5*k2):.1f}", text)
    if "cpad" in v:
        text = re.sub(r"^cpad rf_pad vss \S+", f"cpad rf_pad vss {v['cpad']}", text, flags=re.M)
    if "extra" in v:
        text = text.replace(".control\n", v["extra"] + "\n.control\n", 1)
    return text


OPPRINT = "print v(xlna.src) v(xlna.tank) v(xlna.fold) v(xlna.nw) v(xlna.pw) v(iref_n) v(iref_p) i(vdd) @r.xlna.xls.r1[resistance] @r.xlna.xlo.r1[resistance] @r.xlna.xlm.r1[resistance]\n"


def run_one(name, v, bench, corner):
    base = f"{BASES[corner]}/{bench}/{corner}"
    d = f"{ROOT}/build/explore/{name}/{bench}_{corner}"
    os.makedirs(d, exist_ok=True)
    shutil.copy(INIT, d + "/.spiceinit")
    cells = open(base + "/cells.spice").read()
    open(d + "/cells.spice", "w").write(edit_cells(cells, v))
    run = open(base + "/run.sp").read()
    run = edit_run(run, v)
    if bench == "sp":
        run = run.replace("op\nprint v(iref_n) v(iref_p)\n", "op\n" + OPPRINT)
    open(d + "/run.sp", "w").write(run)
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, capture_output=True, text=True)
    open(d + "/run.log", "w").write(r.stdout + r.stderr)
    out = {}
    for m in re.finditer(r"^(\S+)\s+=\s+(\S+)", r.stdout, re.M):
        try:
            out[m.group(1)] = float(m.group(2))
        except ValueError:
            pass
    env = dict(os.environ, SIGNOFF_DIR=d)
    p = subprocess.run(POST[bench].format(d=d), shell=True, cwd=ROOT, capture_output=True, text=True, env=env)
    for m in re.finditer(r"^(\S+) = (\S+)", p.stdout, re.M):
        out[m.group(1)] = float(m.group(2))
    if p.returncode:
        out["error"] = p.stderr[-300:]
    return corner, bench, out


def summarize(corner, res):
    sp = res.get("sp", {})
    s = {}
    if "v(xlna.src)" in sp:
        i1 = sp["v(xlna.src)"] / sp["@r.xlna.xls.r1[resistance]"]
        i2 = sp["v(xlna.tank)"] / sp["@r.xlna.xlo.r1[resistance]"]
        s.update(I1=i1 * 1e3, I2=i2 * 1e3, r21=i2 / i1, P=(-sp["i(vdd)"] * 1) * 1e3,
                 vp=sp["v(iref_p)"], hn=None, nw=sp["v(xlna.nw)"], pw=sp["v(xlna.pw)"])
    for k in ["s21_db", "s11_db", "k_min"]:
        if k in sp:
            s[k] = sp[k]
    for b, k in [("mode_change", "settle_ns"), ("blocker", "gain_change_db"), ("noise", "nf_db"), ("twotone", "iip3_dbm"), ("powerup", "gain_db"), ("powerup", "power_mw"), ("powerup", "body_ua")]:
        if k in res.get(b, {}):
            s[k] = res[b][k]
    return s


def explore(name, v, benches, corners, jobs=6):
    tasks = [(name, v, b, c) for c in corners for b in benches]
    results = {}
    with ThreadPoolExecutor(jobs) as ex:
        for corner, bench, out in ex.map(lambda t: run_one(*t), tasks):
            results.setdefault(corner, {})[bench] = out
    rows = {c: summarize(c, results[c]) for c in corners}
    json.dump({"variant": v, "rows": rows}, open(f"{ROOT}/build/explore/{name}.json", "w"), indent=1)
    keys = ["I1", "I2", "r21", "P", "vp", "nw", "s21_db", "s11_db", "k_min", "nf_db", "iip3_dbm", "gain_db", "power_mw", "body_ua", "gain_change_db", "settle_ns"]
    print(name, v)
    print("corner          " + " ".join(f"{k[:7]:>7}" for k in keys))
    for c in corners:
        print(f"{c:15s} " + " ".join(f"{rows[c][k]:7.3f}" if isinstance(rows[c].get(k), float) else "      -" for k in keys))
    return rows


if __name__ == "__main__":
    if len(sys.argv) > 6:
        for corner in BASES:
            BASES[corner] = os.path.abspath(sys.argv[6])
        INIT = os.path.join(os.path.dirname(BASES["tt"]), "spice", ".spiceinit")
    name = sys.argv[1]
    v = json.loads(sys.argv[2])
    benches = sys.argv[3].split(",")
    corners = sys.argv[4].split(",")
    jobs = int(sys.argv[5]) if len(sys.argv) > 5 else 5
    explore(name, v, benches, corners, jobs)
