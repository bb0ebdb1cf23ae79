* nagtick_metered: a bench-only copy of the top level's wiring (ip/nagtick.sp) with a 0 V meter in series
* with each block's VDD pin, so that the whole bench can print each block's share of the VDD power. The
* IP itself holds no ideal source; tests/test_metered_copy.py checks that this copy wires every block
* as ip/nagtick.sp does (same instances, cells and nets, but for the metered VDD pins).
* Meters (current into each block's VDD pin): Vm_core (bias tree and slicer), Vm_su (start-up amplifier),
* Vm_pg (pulse generator), Vm_seq (sequencer, with the 20 fF output loads it charges).
.subckt nagtick_metered XA XB CLK32K CLK4K EN IBIAS VDD VDDL VSS
Vm_core VDD VDD_CORE 0
Vm_su VDD VDD_SU 0
Vm_pg VDD VDD_PG 0
Vm_seq VDD VDD_SEQ 0
Xcore XA XB CLKS IB_PG IB_SU IBIAS EN VDD_CORE VSS nagtick_core
Xsu XA XB SU IB_SU AMP VDD_SU VDDL VSS nagtick_startup
Xpg FIRE_V FIRE_P GV GP IB_PG VDD_PG VSS nagtick_pg
Xdrv XA XB GV GP VDDL VSS nagtick_driver
Xseq CLKS EN AMP FIRE_V FIRE_P SU CLK32K CLK4K VDD_SEQ VSS nagtick_seq
.ends nagtick_metered
