* tetrel_core
.include tetrel_bias.spice
.include tetrel_ea.spice
.include tetrel_gbuf.spice
.include tetrel_fvf.spice
.include tetrel_start.spice
.include tetrel_comp.spice
.include tetrel_div.spice

.subckt tetrel_core VIN VOUT SNS VREF VSS PG_DRV A_SHIFT GM5 SM5
xbias VIN VSS NBIAS PBIAS tetrel_bias
xea VIN VSS VREF FB E NBIAS PBIAS tetrel_ea
xgbuf VIN E VSET VSS NBIAS tetrel_gbuf
xfvf VIN VOUT VSET A A_SHIFT GM5 SM5 PG_DRV VSS NBIAS PBIAS tetrel_fvf
xstart VIN VOUT PG_DRV E VSET FB VREF VSS NBIAS PBIAS tetrel_start
xcomp A PG_DRV VOUT VSS tetrel_comp
xdiv SNS FB VSS tetrel_div
.ends tetrel_core
