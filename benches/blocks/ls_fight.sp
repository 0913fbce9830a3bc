* nakiva_ls pull-down against the PMOS it fights
.option method=gear reltol=1e-4
.csparam vdd_level={vdd}

VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
VDRIVE vdrive 0 {vddl}
VA a 0 {vddl}
XDRIVE in a vdrive 0 sg13g2_buf_1
XLS vdd vddl 0 in out outb nakiva_ls

* Both latch nodes are held from outside through their flattened names. The contested
* node sits at VDD/2 and the other one at VSS, so the opposing PMOS is fully on.
VHOLDB xls.latchb 0 {vdd/2}
VHOLD xls.latch 0 0

.control
let half = vdd_level/2

* IN high, MN1 against MP1
op
let pull_rise_ua = @n.xls.xmn1.nsg13_hv_nmos[ids]*1e6
let pmos_rise_ua = abs(@n.xls.xmp1.nsg13_hv_pmos[ids])*1e6
let ratio_rise = pull_rise_ua/pmos_rise_ua
print pull_rise_ua pmos_rise_ua ratio_rise

* IN low, MN2 against MP2
alter VA dc=0
alter VHOLDB dc=0
alter VHOLD dc=$&half
op
let pull_fall_ua = @n.xls.xmn2.nsg13_hv_nmos[ids]*1e6
let pmos_fall_ua = abs(@n.xls.xmp2.nsg13_hv_pmos[ids])*1e6
let ratio_fall = pull_fall_ua/pmos_fall_ua
print pull_fall_ua pmos_fall_ua ratio_fall
.endc
