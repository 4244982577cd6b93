* CHANNEL CORE
.include tia.spice
.include postamp.spice
.include bias.spice

* BLOCKS
* The linearity bench probes the devices, which only the schematic names, so it instantiates
* core_blocks where the other benches take core as drawn and extracted.
.subckt core_blocks vdd vss in out tia_out iref dac_ref inn fb
xbias vdd vss iref dac_ref nbias pbias pcasc pweak ntail bias
xtia vdd vss in tia_out nbias pbias pcasc pweak tia
xpost vdd vss tia_out inn fb out pbias pweak ntail postamp
.ends core_blocks

* CORE
.subckt core vdd vss in out tia_out iref dac_ref inn fb
xblocks vdd vss in out tia_out iref dac_ref inn fb core_blocks
.ends core
