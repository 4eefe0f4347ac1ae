* A cell that uses two of the stand-in devices.
.subckt cell A Y VGND VPWR
X0 Y A VGND VGND nfet_a w=0.42
X1 Y A VPWR VPWR pfet_b w=0.63
.ends cell
