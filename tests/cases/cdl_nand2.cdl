* cdl_nand2.cdl: two-input NAND in the hdll CDL dialect
.SUBCKT case_nand2 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMP0 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMP1 Y B VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=2

MMN0 Y A mid VNB nfet_01v8 m=2 w=0.65 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal
+ area=0.063 perim=1.14
MMN1 mid B VGND VNB nfet_01v8 m=2 w=0.65 l=0.15
.ENDS case_nand2

.SUBCKT case_other A Y
MMN0 Y A 0 0 nfet_01v8 w=0.65 l=0.15
.ENDS case_other
