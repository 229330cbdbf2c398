from .spice import CORNERS

PERIOD = 2e-9
FIRST_EDGE = 0.2e-9
MEASURED_EDGE = FIRST_EDGE + PERIOD
# the slow corner needs a longer window to see the reset finish
WINDOW = {"tt": 0.6e-9, "ss_cold": 1.2e-9, "ff_hot": 0.6e-9}
VECTORS = ["rst", "up_n", "dn_n", "gp_out", "gp_dum", "gn_out", "gn_dum", "srcp", "srcn"]

TEMPLATE = """\
* pfd and drivers loaded by the pump switches, zero phase error
.lib cornerMOSlv.lib {mos}
.lib cornerRES.lib {res}
.lib cornerCAP.lib {cap}
.include chasp_pfd.sp
.include chasp_drv.sp
.include {pump}
.option seed=1 method=gear reltol=1e-4
.temp {temp}

vdd vdd 0 {vdd}
ven en 0 {vdd}

* 30 ps edges through the driving gate's resistance
vref ref_source 0 pulse(0 {vdd} {first_edge} 30p 30p {high} {period})
vfb fb_source 0 pulse(0 {vdd} {first_edge} 30p 30p {high} {period})
rref ref_source ref 200
rfb fb_source fb 200

xpfd ref fb en up_n dn_n vdd 0 chasp_pfd
xdrv up_n dn_n gp_out gp_dum gn_out gn_dum vdd 0 chasp_drv
xpump gp_out gp_dum gn_out gn_dum srcp srcn out dum vdd 0 chasp_pump

* ideal legs and held outputs, for sizing only
vout out 0 0.55
vdum dum 0 0.55
ileg_p vdd srcp 100u
ileg_n srcn 0 100u

.control
set num_threads=1
save xpfd.rst up_n dn_n gp_out gp_dum gn_out gn_dum srcp srcn
tran {step} {stop} 0
wrdata waves.txt v(xpfd.rst) v(up_n) v(dn_n) v(gp_out) v(gp_dum) v(gn_out) v(gn_dum) v(srcp) v(srcn)
.endc
.end
"""


def build(corner, pump_path, step=1e-12):
    settings = CORNERS[corner]
    return TEMPLATE.format(
        mos=settings["mos"], res=settings["res"], cap=settings["cap"],
        temp=settings["temp"], vdd=settings["vdd"], pump=pump_path,
        first_edge=f"{FIRST_EDGE * 1e12:g}p", period=f"{PERIOD * 1e12:g}p",
        high=f"{(PERIOD / 2 - 30e-12) * 1e12:g}p", step=f"{step * 1e12:g}p",
        stop=f"{(MEASURED_EDGE + WINDOW[corner]) * 1e12:g}p",
    )
