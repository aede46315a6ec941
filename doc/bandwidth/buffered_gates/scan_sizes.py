import sys, json
sys.path.insert(0, str(__import__("pathlib").Path(__file__).resolve().parent))
import buffered as b
variants = json.loads(sys.argv[1])
benches = sys.argv[2].split(","); corners = sys.argv[3].split(",")
mc = "mc" in sys.argv[4:]
reqs = []
for name, change in variants.items():
    base = dict(b.ATTEMPTS[change.pop("base", "a1")]); base.update({k: tuple(v) if isinstance(v, list) else v for k, v in change.items()})
    b.ATTEMPTS[name] = base
    for bench in benches:
        for corner in corners:
            if mc: reqs += [(name, bench, corner, s) for s in b.SEEDS]
            else: reqs.append((name, bench, corner))
res = b.run_all(reqs)
if mc:
    import numpy as np
    groups = {}
    for tag, v in res.items():
        key = tag.rsplit("_", 1)[0]; val = v.get("gain_10n", v.get("ratio"))
        groups.setdefault(key, []).append(val)
    for key, vals in groups.items():
        vals = np.array([x for x in vals if x is not None]); print(key, len(vals), "mean %.4f sigma/mean %.4f" % (vals.mean(), vals.std(ddof=1) / vals.mean()))
else:
    for tag, v in res.items():
        print(tag, {k: round(x, 3) for k, x in v.items() if not k.startswith("op_") and ("khz" in k or "margin" in k or "gain" in k or "idd" in k or k.startswith("v("))})
