* tetrel_ldo
* the leaves come from their own files; signoff puts the drawn ones in their place
.include tetrel_core.spice
.include tetrel_pass.spice

* pass gate, m5 gate and m5 source split for the loop probes
.subckt tetrel_ldo_open VIN VOUT SNS VREF VSS PG_DRV PG A_SHIFT GM5 SM5
xcore VIN VOUT SNS VREF VSS PG_DRV A_SHIFT GM5 SM5 tetrel_core
xpass VIN VOUT PG tetrel_pass
.ends tetrel_ldo_open

.subckt tetrel_ldo VIN VOUT SNS VREF VSS
xldo VIN VOUT SNS VREF VSS PG PG A_SHIFT A_SHIFT VOUT tetrel_ldo_open
.ends tetrel_ldo
