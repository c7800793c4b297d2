drc off
units microns
snap internal
cellname create pixel
load pixel
source layout/shapes.tcl

set width 11.0
set height 4.62

# SUBSTRATE TAP AND GROUND RAIL
rect mvpsd 0.4 0.04 10.6 0.33
for {set x 0.61} {$x < 10.3} {set x [expr {$x + 0.6}]} {
    cut mvpsc $x 0.185
}
rect locali 0.4 0.04 10.6 0.33
for {set x 0.61} {$x < 10.3} {set x [expr {$x + 0.6}]} {
    cut mcon $x 0.185
}
rect metal1 0 0 $width 0.36

# ROW LINES
rect metal1 0 0.56 $width 0.86
rect metal1 0 1.06 $width 1.36

# COMMON GATE AND RESET
# One diffusion strip: PD, the 8 um common gate, FD, the reset gate, VRST.
rect mvndiff 0.5 1.56 9.87 1.98
rect poly 0.79 1.43 8.79 2.11
rect poly 9.08 1.43 9.58 2.11
cut mvndc 0.645 1.77
cut mvndc 8.935 1.77
cut mvndc 9.725 1.77
foreach x {0.645 8.935 9.725} {
    rect locali [expr {$x - 0.085}] 1.56 [expr {$x + 0.085}] 1.98
}

# gate contacts on the row lines
rect poly 1.0 1.0 1.5 1.43
cut pc 1.25 1.21
rect locali 1.165 1.045 1.335 1.375
cut mcon 1.25 1.21
rect poly 9.08 0.5 9.58 1.43
cut pc 9.33 0.71
rect locali 9.245 0.545 9.415 0.875
cut mcon 9.33 0.71

# FOLLOWER
# Its own well is its source, tied by the tap beside it.
rect nwell 1.37 2.32 3.67 3.40
rect mvpdiff 1.7 2.65 2.78 3.07
rect poly 1.99 2.52 2.49 3.20
rect mvnsd 3.05 2.65 3.34 3.07
cut mvpdc 1.845 2.86
cut mvpdc 2.635 2.86
cut mvnsc 3.195 2.86
rect locali 1.76 2.65 1.93 3.07
rect locali 2.55 2.65 2.72 3.07
rect locali 3.11 2.65 3.28 3.07
rect locali 2.55 2.65 3.28 2.82
rect poly 1.99 3.20 2.49 3.70
cut pc 2.24 3.465
rect locali 2.155 3.30 2.325 3.63

# SELECT
# Its well is COL and reaches the top edge, where the mirrored pixel shares it.
rect nwell 5.67 2.32 10.33 $height
rect mvpdiff 6.0 2.65 10.0 3.73
rect poly 5.87 2.94 10.13 3.44
rect mvnsd 6.0 4.0 10.0 4.29
foreach x {6.3 7.0 7.7 8.4 9.1 9.75} {
    cut mvpdc $x 2.795
    cut mvpdc $x 3.585
    cut mvnsc $x 4.145
}
rect locali 6.0 2.71 10.0 2.88
rect locali 6.0 3.50 10.0 3.67
rect locali 6.0 4.06 10.0 4.23
rect locali 6.2 3.50 6.4 4.23
rect poly 10.13 2.94 10.63 3.44
cut pc 10.38 3.19
rect locali 10.295 3.025 10.465 3.355
cut mcon 10.38 3.19

# source link between the two wells
rect locali 3.11 2.71 6.0 2.88

# GROUND PLATE
# The hole for the FD contact is cut before any contact goes into it, because erasing metal1 also
# erases an mcon there.
rect metal1 0 2.2 5.45 4.15
box 1.94 3.165 2.54 3.765
erase metal1
cut mcon 1.845 2.86
rect locali 0.05 0.1 0.22 2.45
cut mcon 0.135 0.185
cut mcon 0.135 2.36

# FD PLATE
# Over the ground plate, sized with the FD's devices and wire for C_FD of 3 fF.
rect metal1 2.08 3.305 2.40 3.625
cut mcon 2.24 3.465
cut v1 2.24 3.465
rect metal2 0.4 2.3 3.8 3.63
rect metal2 3.6 2.0 9.1 2.3
rect metal1 8.79 1.64 9.08 2.30
cut mcon 8.935 1.77
cut v1 8.935 2.14

# ground guard between the FD plate and the select line
rect metal2 0 3.84 5.45 4.10
foreach x {0.3 2.7 5.15} {
    cut v1 $x 3.97
}

# PD TERMINAL
# The photodiode's well is not drawn. The testbench's junction model stands for it, so extraction
# does not count the well a second time.
rect metal1 0.53 1.56 0.76 1.98
cut mcon 0.645 1.77

# COLUMN LINES
rect metal1 9.565 1.61 9.885 1.93
cut mcon 9.725 1.77
cut v1 9.725 1.77
rect metal2 9.54 1.63 9.91 1.91
cut v2 9.725 1.77
rect metal3 9.475 0 9.975 $height
cut mcon 7.35 3.585
rect metal1 7.19 3.455 7.51 3.715
cut v1 7.35 3.585
rect metal2 7.165 3.445 7.535 3.725
cut v2 7.35 3.585
rect metal3 7.1 0 7.6 $height
rect metal3 10.35 0 10.85 $height  ;# VDDA passes through

# SELECT LINE
rect metal1 10.22 3.05 10.54 4.53
cut v1 10.38 4.37
rect metal2 0 4.24 $width 4.50

# PORTS
pin PD metal1 0.53 1.56 0.76 1.98
pin FD metal2 0.4 2.3 3.8 3.63
pin VCONT metal1 0 1.06 0.5 1.36
pin RST metal1 0 0.56 0.5 0.86
pin SEL_B metal2 0 4.24 0.5 4.50
pin VRST metal3 9.475 0 9.975 0.5
pin COL metal3 7.1 0 7.6 0.5
pin VDDA metal3 10.35 0 10.85 0.5
pin GND metal1 0 0 0.5 0.36

# OUTPUT
select top cell
gds write build/layout/pixel.gds
quit -noprompt
