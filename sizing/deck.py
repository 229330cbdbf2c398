from .spice import CORNERS

PERIOD = 2e-9
FIRST_EDGE = 0.5e-9
EDGE = 30e-12

# one warm-up cycle, then zero error and the four small errors of either sign
TYPICAL_LAGS = [0.0, 0.0, 10e-12, -10e-12, 20e-12, -20e-12]
SLOW_LAGS = [0.0, 0.0]
MEASURED = 1

VECTORS = ["rst", "up_n", "dn_n", "gp_out", "gp_dum", "gn_out", "gn_dum", "srcp", "srcn", "idig"]

TEMPLATE = """\
* pfd and drivers loaded by the pump switches
.lib cornerMOSlv.lib {mos}
.lib cornerRES.lib {res}
.lib cornerCAP.lib {cap}
.include chasp_pfd.sp
.include chasp_drv.sp
.include {pump}
.option seed=1 method=gear reltol=1e-4
.temp {temp}

* pfd and drivers on their own supply, so their charge per cycle can be read
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
ven en 0 {vdd}

* 30 ps edges through the driving gate's resistance
vref ref_source 0 pwl({ref})
vfb fb_source 0 pwl({fb})
rref ref_source ref 250
rfb fb_source fb 250

xpfd ref fb en up_n dn_n vdig 0 chasp_pfd
xdrv up_n dn_n gp_out gp_dum gn_out gn_dum vdig 0 chasp_drv
xpump gp_out gp_dum gn_out gn_dum srcp srcn out out dum vdd 0 chasp_pump

* ideal legs and held outputs, for sizing only
vout out 0 0.55
vdum dum 0 0.55
ileg_p vdd srcp 100u
ileg_n srcn 0 100u

.control
set num_threads=1
save xpfd.rst up_n dn_n gp_out gp_dum gn_out gn_dum srcp srcn vdig#branch
tran {step} {stop} 0 {step}
wrdata waves.txt v(xpfd.rst) v(up_n) v(dn_n) v(gp_out) v(gp_dum) v(gn_out) v(gn_dum) v(srcp) v(srcn) i(vdig)
.endc
.end
"""


def edge_times(lags, first=FIRST_EDGE, period=PERIOD):
    """Rising edge of REF in each cycle. FB follows it by the cycle's lag."""
    return [first + index * period for index in range(len(lags))]


def clock(lags, vdd, late, first=FIRST_EDGE, period=PERIOD):
    """PWL text of REF (late=False) or FB (late=True), both falling at mid-cycle."""
    points = [(0.0, 0.0)]
    for start, lag in zip(edge_times(lags, first, period), lags):
        rise = start + (lag if late else 0.0)
        fall = start + period / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return " ".join(f"{t * 1e12:.3f}p {v:g}" for t, v in points)


def build(corner, pump_path, lags, step=1e-12, period=PERIOD):
    if min(lags) <= -period / 4 or max(lags) >= period / 4:
        raise ValueError("lags must stay well inside a cycle")
    settings = CORNERS[corner]
    return TEMPLATE.format(
        mos=settings["mos"], res=settings["res"], cap=settings["cap"],
        temp=settings["temp"], vdd=settings["vdd"], pump=pump_path,
        ref=clock(lags, settings["vdd"], False, period=period),
        fb=clock(lags, settings["vdd"], True, period=period),
        step=f"{step * 1e12:g}p",
        stop=f"{(FIRST_EDGE + len(lags) * period - period / 4) * 1e12:g}p",
    )
