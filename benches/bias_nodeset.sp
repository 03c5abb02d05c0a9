* Newton does not reach the reference's and the bias block's operating point
* from zero by itself, and ngspice then fell back to gmin or source stepping,
* at ss_cold to its transient operating point. These guesses, the mean of the
* four corners' solutions at code 0 (PMOS gate nodes taken from VDDC down), let
* it converge directly at every corner and code. They name the instances XREF
* and XBIAS of the decks that include them. The code-dependent steering nodes
* are left out.
.nodeset v(pb)={vcore-0.60} v(nb)=0.36 v(vg_pa)=0.55 v(vg_drv)=0.55 v(vcas)={vdd} v(vb_det)=0.26
.nodeset v(xref.ng)=0.43 v(xref.pg)={vcore-0.59} v(xref.pv)={vcore-0.60} v(xref.vc)=0.57 v(xref.x)=0.02
.nodeset v(xref.xv)=0.38 v(xref.yv)=0.45 v(xref.d2)=0.23 v(xref.da)=0.26 v(xref.rs)=0.08 v(xref.ra)=0.08
.nodeset v(xref.zn)=0.16
.nodeset v(xbias.rep)=0.55 v(xbias.drv)=0.55 v(xbias.det)=0.26 v(xbias.ncb)=0.55 v(xbias.ps)={vcore-0.46}
.nodeset v(xbias.nsb)={vcore-0.64} v(xbias.zb)=0.16 v(xbias.z3)=0.16 v(xbias.z4)=0.16 v(xbias.z43)=0.16
