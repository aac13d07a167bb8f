"""The model bench: block runs at signoff's corner, the model's and the transistors' bandwidth at 41 dB."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import zvmodel as zm  # noqa: E402


def corner_env():
    env = {}
    for key in ("HEADER", "NETLIST", "DIR", "CORNER"):
        val = os.environ.get("SIGNOFF_" + key)
        if not val:
            raise zm.BenchError(f"SIGNOFF_{key} is not set: run through signoff")
        env[key.lower()] = val
    for key in ("header", "netlist"):
        if not os.path.isfile(env[key]):
            raise zm.BenchError(f"missing {env[key]}")
    os.makedirs(env["dir"], exist_ok=True)
    return env


def figures(p, bw_model, bw_tr):
    out = [("bw41_err_pct", 100 * abs(bw_model - bw_tr) / bw_tr),
           ("bw41_model_mhz", bw_model / 1e6),
           ("bw41_tr_mhz", bw_tr / 1e6)]
    for st in (1, 2):
        out += [(f"zto{st}_kohm", p[f"zto{st}"] / 1e3),
                (f"fo{st}_khz", p[f"wo{st}"] / (2 * math.pi) / 1e3),
                (f"cp{st}_pf", p[f"cp{st}"] * 1e12),
                (f"rx0{st}_ohm", p[f"rx0{st}"]),
                (f"lx{st}_nh", p[f"lx{st}"] * 1e9),
                (f"lxx{st}_nh", p[f"lxx{st}"] * 1e9),
                (f"f3s{st}_mhz", p[f"f3s{st}"] / 1e6),
                (f"pk{st}_db", p[f"pk{st}"]),
                (f"q{st}", p[f"q{st}"]),
                (f"rt{st}_ohm", p[f"rt{st}"])]
        out += [(f"rs{st}_{k}_ohm", p[f"rs{st}_{k}"]) for k in range(6)]
    out.append(("fhp_khz", 1 / (2 * math.pi * p["rbcc"]) / 1e3))
    return out


def main():
    try:
        env = corner_env()
        rundir = env["dir"]
        decks = [("blocks", zm.deck_blocks(env), ["blk_ofc1.txt", "blk_ofc2.txt",
                                                  "blk_sense.txt", "blk_cc.txt"]),
                 ("stages", zm.deck_stages(env), ["stg.txt"]),
                 ("ip", zm.deck_ip_full(env, [zm.CODE41]), [f"ip_c{zm.CODE41}.txt"])]
        zm.run_parallel(rundir, decks, jobs=2)
        p = zm.block_params(rundir)
        bw_model = zm.model_sweep(rundir, p, [zm.CODE41])[zm.CODE41][1]
        f, h = zm.ip_response(rundir, zm.CODE41)
        bw_tr = zm.response_figures(f, h)[0]
    except zm.BenchError as exc:
        print(f"modelbench: {exc}", file=sys.stderr)
        return 1
    for name, val in figures(p, bw_model, bw_tr):
        if not math.isfinite(val):
            print(f"modelbench: {name} is {val}", file=sys.stderr)
            return 1
        print(f"{name} = {val:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
