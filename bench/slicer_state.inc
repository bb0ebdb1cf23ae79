* Start state of the slicer (nagtick_slicer at xdut.xcore.xsl) for decks that start the crystal at a
* rising zero crossing of v(XA)-v(XB): XA's low half has just ended, so the comparator output VC is low,
* the ramp direction DIR up, the ramp node VR at VDD, the C-element node X high and CLKS low.
.ic v(xdut.xcore.xsl.vr)={vdd} v(xdut.xcore.xsl.vc)=0.1 v(xdut.xcore.xsl.dir)=0 v(xdut.xcore.xsl.dirb)={vdd}
.ic v(xdut.xcore.xsl.x)={vdd} v(xdut.xcore.xsl.y)=0 v(xdut.xcore.xsl.z)={vdd}
