* A cell that uses two of the stand-in devices, at L = 0.15 um.
.subckt cell A Y VGND VPWR
X0 Y A VGND VGND nfet_a w=0.42 l=0.15
X1 Y A VPWR VPWR pfet_b w=0.63 l=150000u
.ends cell
