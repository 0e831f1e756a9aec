* Switch inverter with 1 nF on Y, so Y holds the right levels at every
* operating point but moves by under 1% in a step and no edge reaches 50%
.subckt snarl__inv_1 A VGND VNB VPB VPWR Y
Sup VPWR Y VPWR A pullup
Sdown Y VGND A VGND pulldown
Cslow Y VGND 1n
Cinput A VGND 3f
.model pullup sw vt=1.2 vh=0.05 ron=4k roff=1e15
.model pulldown sw vt=1.2 vh=0.05 ron=2k roff=1e15
.ends snarl__inv_1
