shutcal_tgsw: Ron of the series and shunt transmission gates at mid-rail
* ----------------------------------------------------------------------------
* shutcal_tgsw_ron.sp: Ron of the input switches at mid-rail
* ----------------------------------------------------------------------------
* Each gate is measured alone in its own copy of the cell, 1 mV across it
* about vdd/2 (notes/bench-methods.md).
Vdd vdd 0 {vdd}
Vss vss 0 0
Vmid mid 0 {vdd/2}
Vcal0 cal0 0 0
Vcal1 cal1 0 {vdd}
* series: inp at vdd/2 - 0.5 mV, xp at vdd/2 + 0.5 mV
Vsin sin 0 {vdd/2-0.5m}
Vsxp sxp 0 {vdd/2+0.5m}
X1 sin mid mid mid cal0 sxp mid vdd vss shutcal_tgsw
* shunt: vcmp at vdd/2 - 0.5 mV, xp at vdd/2 + 0.5 mV
Vhcm hcm 0 {vdd/2-0.5m}
Vhxp hxp 0 {vdd/2+0.5m}
X2 mid mid hcm mid cal1 hxp mid vdd vss shutcal_tgsw
.control
op
let ron_ohm = 1m/i(vsin)
let ron_shunt_ohm = 1m/i(vhcm)
print ron_ohm
print ron_shunt_ohm
.endc
.end
