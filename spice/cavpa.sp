.subckt cavpa RFIN REFIN RFOUT CLK RSTN DONE CODE4 CODE3 CODE2 CODE1 CODE0 VPA VDDC VSS

* RF PATH
XBALUN RFIN INP INN VG_DRV VSS cavpa_balun
XDRV INP INN GP GN VG_PA VCAS VPA VSS cavpa_drv
XPA GP GN D1P D1N D2P D2N VCP VSS cavpa_pa
XCOMB D1P D1N D2P D2N RFOUT VPA VSS cavpa_comb

* BIAS
XREF PB NB VDDC VSS cavpa_ref
XBIAS CODE4 CODE3 CODE2 CODE1 CODE0 PB NB VG_PA VG_DRV VCAS VCP VB_DET VPA VDDC VSS cavpa_bias

* CALIBRATION LOOP
XDET RFOUT REFIN VB_DET DETM DETR VDDC VSS cavpa_det
XCMP DETM DETR CLK CMP VDDC VSS cavpa_cmp
XCAL CLK RSTN CMP CODE4 CODE3 CODE2 CODE1 CODE0 DONE VDDC VSS cavpa_cal

* SUPPLY DECOUPLING
* The centre taps return the PA's second-harmonic current through VPA, so
* the decoupling sits beside the combiner.
XCPA1 VPA VSS cap_cmim w=75u l=75u    ; 8.4 pF
XCPA2 VPA VSS cap_cmim w=75u l=75u
XCDC VDDC VSS cap_cmim w=60u l=60u    ; 5.4 pF under the logic buffers and comparator

.ends cavpa
