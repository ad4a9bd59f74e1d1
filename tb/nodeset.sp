.nodeset v(xbench.xdut.vbp)={vdd-0.55} v(xbench.xdut.vbn)=0.22 v(xbench.xdut.xbias.vcn)=0.5
.nodeset v(xbench.xdut.xarray.x)={vdd-0.3} v(xbench.xdut.vbc)={vdd-0.5} v(xbench.xdut.xtc.x)={vdd-0.3}
* the CTAT loop's start-up sense near vdd, since gmin stepping from zero there failed at times at slow, -40 C
.nodeset v(xbench.xdut.xctat.sense)={vdd-0.02}
