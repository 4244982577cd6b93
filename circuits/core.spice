* CHANNEL CORE
.include tia.spice
.include postamp.spice
.include bias.spice

.subckt core vdd vss in out tia_out iref dac_ref
xbias vdd vss iref dac_ref nbias pbias pcasc pweak ntail bias
xtia vdd vss in tia_out nbias pbias pcasc pweak tia
xpost vdd vss tia_out fb fb out pbias pweak ntail postamp

* WIRE LOADS
cw_in in vss 100f
cw_tia_out tia_out vss 30f
cw_out out vss 30f
.ends core
