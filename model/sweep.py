"""The model's gain at 1 MHz and -3 dB point on all 36 codes at signoff's corner (make sweep)."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import modelbench as mb  # noqa: E402
import zvmodel as zm  # noqa: E402

CODES = list(range(36))
TR_CODES = [0, zm.CODE41]


def main():
    try:
        env = mb.corner_env()
        rundir = env["dir"]
        decks = [("blocks", zm.deck_blocks(env), ["blk_ofc1.txt", "blk_ofc2.txt",
                                                  "blk_sense.txt", "blk_cc.txt"]),
                 ("stages", zm.deck_stages(env), ["stg.txt"]),
                 ("ip", zm.deck_ip_full(env, TR_CODES), [f"ip_c{c}.txt" for c in TR_CODES])]
        zm.run_parallel(rundir, decks, jobs=2)
        p = zm.block_params(rundir)
        res = zm.model_sweep(rundir, p, CODES)
        tr = {c: zm.response_figures(*zm.ip_response(rundir, c)) for c in TR_CODES}
    except zm.BenchError as exc:
        print(f"sweep: {exc}", file=sys.stderr)
        return 1
    with open(os.path.join(rundir, "params.csv"), "w") as fh:
        fh.write("name,value\n")
        for name, val in mb.figures(p, res[zm.CODE41][1], tr[zm.CODE41][0]):
            fh.write(f"{name},{val:.6g}\n")
        fh.write(f"bw6_tr_mhz,{tr[0][0] / 1e6:.6g}\n")
    with open(os.path.join(rundir, "sweep.csv"), "w") as fh:
        fh.write("code,nominal_db,gain_db,bw_mhz\n")
        for c in CODES:
            fh.write(f"{c},{6 + c},{res[c][0]:.4f},{res[c][1] / 1e6:.4f}\n")
    gerr = max(abs(res[c][0] - (6 + c)) for c in CODES)
    out = [("gain_err_db", gerr),
           ("bw_min_mhz", min(res[c][1] for c in CODES) / 1e6),
           ("bw_max_mhz", max(res[c][1] for c in CODES) / 1e6),
           ("bw41_model_mhz", res[zm.CODE41][1] / 1e6),
           ("bw41_tr_mhz", tr[zm.CODE41][0] / 1e6),
           ("bw6_model_mhz", res[0][1] / 1e6),
           ("bw6_tr_mhz", tr[0][0] / 1e6)]
    for name, val in out:
        print(f"{name} = {val:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
