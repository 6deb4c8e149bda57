

import json, sys
import numpy as np
from scipy.optimize import minimize
from concurrent.futures import ThreadPoolExecutor
import importlib.util, os
spec = importlib.util.spec_from_file_location('x', '/work/main/studies/recentre.py')
x = importlib.util.module_from_spec(spec)
spec.loader.exec_module(x)

ALL = open("/work/main/build/explore/all.txt").read().strip().split(",") if len(sys.argv) < 5 else sys.argv[4].split(",")


def evaluate(name, v, corners, jobs=6):
    with ThreadPoolExecutor(jobs) as ex:
        res = list(ex.map(lambda c: x.run_one(name, v, "sp", c), corners))
    out = {c: o for c, b, o in res}
    return out


def margins(out):
    m = {}
    for c, o in out.items():
        if "s21_db" not in o:
            return None
        five = c in ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
        cushion = 0.5 if five else 0.2
        m[f"s21_{c}"] = o["s21_db"] - (9.0 if c == "tt" else 6.0) - cushion
        m[f"s11_{c}"] = -8.0 - cushion - o["s11_db"]
    return m


def main():
    name = sys.argv[1]
    v = json.loads(sys.argv[2])
    corners = ALL
    keys = ["lg", "ls", "lm", "lo"]
    start = {"lg": 9.50, "ls": 1.63, "lm": 4.38, "lo": 6.42}
    for k in keys:
        if k in v:
            start[k] = float(v[k].rstrip("n"))
    hist = []

    def cost(p):
        w = dict(v)
        for k, val in zip(keys, p):
            w[k] = f"{val:.4f}n"
        m = margins(evaluate(name, w, corners))
        if m is None:
            return 10.0
        vals = np.array(list(m.values()))
        least = vals.min()
        soft = -0.1 * np.log(np.sum(np.exp(-vals / 0.1)))
        hist.append((least, p.copy()))
        return -soft

    x0 = np.array([start[k] for k in keys])
    r = minimize(cost, x0, method="Nelder-Mead", options={"maxfev": int(sys.argv[3]) if len(sys.argv) > 3 else 60, "xatol": 0.01, "fatol": 0.005, "initial_simplex": [x0, x0 * [1.06, 1, 1, 1], x0 * [1, 1.12, 1, 1], x0 * [1, 1, 1.1, 1], x0 * [1, 1, 1, 1.1]]})
    best = max(hist, key=lambda h: h[0])
    w = dict(v)
    for k, val in zip(keys, best[1]):
        w[k] = f"{val:.3f}n"
    print("best least margin", round(best[0], 3), json.dumps(w))
    x.explore(name, w, ["sp", "noise"], corners, 8)


if __name__ == "__main__":
    main()
