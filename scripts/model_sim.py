# scratch stand-in until the model lands: the crossing of T(jw) by bisection
import math
class ModelError(Exception):
    pass
def simulate(testbench, p, simulator, folder):
    def mag(f):
        s = 2j*math.pi*f
        wn = 2*math.pi*p["fn_hz"]
        t = p["a0"]*(1+s/(2*math.pi*p["fz1_hz"]))*(1+s/(2*math.pi*p["fz2_hz"]))/((1+s/(2*math.pi*p["fp1_hz"]))*(1+2*p["zeta"]*s/wn+s*s/wn/wn))
        return abs(t)
    lo, hi = 1e3, 1e9
    for _ in range(60):
        mid = math.sqrt(lo*hi)
        lo, hi = (mid, hi) if mag(mid) > 1 else (lo, mid)
    return {"ugf_hz": mid}
