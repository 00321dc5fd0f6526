* the blocks outside the two active diodes, for a configuration that lists only the active diodes as its cells
.include ../spice/bias.spice
.include ../spice/bandgap.spice
.include ../spice/startup.spice
.include ../spice/skip_cmp.spice
.include ../spice/bal_cmp.spice
.include ../spice/zcd.spice
.include ../spice/logic.spice
.include ../spice/sh_p.spice
.include ../spice/sh_n.spice
.include ../spice/decap.spice

* shared 5 V gates; where a configuration supplies them with the active diodes, ngspice keeps the first copy
.include ../spice/gate_inv.spice
.include ../spice/gate_nand2.spice
.include ../spice/gate_nand3.spice
.include ../spice/gate_nor2.spice
