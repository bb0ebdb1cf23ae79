* nagtick_core: the drawn core, the bias tree and the T/4-delay slicer with its local mirrors.
.include bias.sp
.include slicer.sp
.subckt nagtick_core XA XB CLKS IB_PG IB_SU IBIAS EN VDD VSS
Xbias IBIAS ISL IB_PG IB_SU EN VDD VSS nagtick_bias
Xsl XA XB CLKS ISL EN VDD VSS nagtick_slicer
.ends nagtick_core
