* CHANNEL CORE
.include tia.spice
.include postamp.spice
.include bias.spice

.subckt core vdd vss in out tia_out iref dac_ref inn fb
xbias vdd vss iref dac_ref nbias pbias pcasc pweak ntail bias
xtia vdd vss in tia_out nbias pbias pcasc pweak tia
xpost vdd vss tia_out inn fb out pbias pweak ntail postamp
.ends core
