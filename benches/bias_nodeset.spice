* Started state of the bias reference for operating points
* The beta multiplier also has a zero-current solution. These hints steer
* .op to the started one; the start-up bench shows that a ramp gets there.
.nodeset v(xcore.xbias.n1)=0.41 v(xcore.xbias.vgp)={vdd-0.5} v(xcore.xbias.stb)=0
