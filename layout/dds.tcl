drc off
units microns
snap internal
cellname create dds
load dds
source layout/shapes.tcl

# A gate from its channel to a pad on a control track at height y
proc gate {x bottom top y} {
    rect poly $x [expr {min($bottom, $y - 0.25)}] [expr {$x + 0.5}] [expr {max($top, $y + 0.25)}]
    cut pc [expr {$x + 0.25}] $y
    rect locali [expr {$x + 0.165}] [expr {$y - 0.165}] [expr {$x + 0.335}] [expr {$y + 0.165}]
    cut mcon [expr {$x + 0.25}] $y
}

# RAILS AND TAPS
rect metal1 0 0 9.0 0.4
rect mvpsd 2.8 0.055 8.3 0.345
rect mvpsc 3.0 0.115 8.1 0.285
rect locali 2.92 0.055 8.18 0.345
rect mcon 3.0 0.115 8.1 0.285

rect nwell 2.67 4.17 8.41 9.12
rect mvnsd 3.0 8.5 8.08 8.79
rect mvnsc 3.2 8.56 7.88 8.73
rect locali 3.12 8.5 7.96 8.79
rect mcon 3.2 8.56 7.88 8.73
rect metal1 2.6 8.45 9.0 8.85

# CONTROL TRACKS
# Below the NMOS row and above the PMOS row, tied at the left.
foreach y {0.6 1.1 1.6 2.1 6.45 6.95 7.45 7.95} {
    rect metal1 0.1 $y 9.0 [expr {$y + 0.3}]
}
foreach {x low high} {0.35 0.75 7.6  0.85 1.25 8.1  1.35 1.75 6.6  1.85 2.25 7.1} {
    rect metal2 [expr {$x - 0.15}] [expr {$low - 0.16}] [expr {$x + 0.15}] [expr {$high + 0.16}]
    cut v1 $x $low
    cut v1 $x $high
}

# SWITCHES
# Dummies (left for the signal, right for the reset) share the capacitor side of each main switch.
rect mvndiff 3.0 2.9 4.08 3.32
rect mvndiff 4.6 2.9 6.47 3.74
rect mvndiff 7.0 2.9 8.08 3.32
rect mvpdiff 3.0 4.5 4.08 5.34
rect mvpdiff 4.6 4.5 6.47 6.18
rect mvpdiff 7.0 4.5 8.08 5.34
foreach {x ntop ptop} {3.145 3.32 5.34  3.935 3.32 5.34  4.745 3.74 6.18  5.535 3.74 6.18  6.325 3.74 6.18  7.145 3.32 5.34  7.935 3.32 5.34} {
    rect mvndc [expr {$x - 0.085}] 2.96 [expr {$x + 0.085}] [expr {$ntop - 0.06}]
    rect mvpdc [expr {$x - 0.085}] 4.56 [expr {$x + 0.085}] [expr {$ptop - 0.06}]
    rect locali [expr {$x - 0.085}] 2.88 [expr {$x + 0.085}] [expr {$ptop - 0.06 + 0.08}]
}
rect locali 3.06 3.8 4.83 3.97
rect locali 6.24 3.8 8.02 3.97

gate 3.29 2.77 3.45 1.75
gate 4.89 2.77 3.87 0.75
gate 5.68 2.77 3.87 1.25
gate 7.29 2.77 3.45 2.25
gate 3.29 4.37 5.47 7.6
gate 4.89 4.37 6.31 6.6
gate 5.68 4.37 6.31 7.1
gate 7.29 4.37 5.47 8.1

# CAPACITOR ARRAY
# Four units each of C_S1 (A) and C_R1 (B), common centroid: A B / B A / B A / A B. No dummy units:
# the pair needs far less matching than the kit's 0.06% a unit, so the centroid's gradient
# cancellation is all it needs.
rect metal3 1.86 11.86 19.94 46.26
foreach {x y} {2.0 12.0  11.9 12.0  2.0 20.74  11.9 20.74  2.0 29.48  11.9 29.48  2.0 38.22  11.9 38.22} {
    rect mimcap $x $y [expr {$x + 7.9}] [expr {$y + 7.9}]
    rect mimcc [expr {$x + 0.5}] [expr {$y + 0.5}] [expr {$x + 7.4}] [expr {$y + 7.4}]
    rect metal4 [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + 7.7}] [expr {$y + 7.7}]
}

# A: the centre line with a stub into each unit
rect metal4 10.6 9.6 11.2 42.0
rect metal4 9.7 41.0 10.6 42.0
rect metal4 11.2 33.0 12.1 34.0
rect metal4 11.2 24.0 12.1 25.0
rect metal4 9.7 15.0 10.6 16.0

# B: around the array
rect metal4 4.0 28.44 8.0 29.68
rect metal4 0.6 24.0 1.2 47.6
rect metal4 1.2 24.0 2.2 25.0
rect metal4 0.6 47.0 21.2 47.6
rect metal4 20.6 8.5 21.2 47.6
rect metal4 19.6 41.0 20.6 42.0
rect metal4 19.6 15.0 20.6 16.0

# DOWN TO THE SWITCHES
cut mcon 4.34 3.885
rect metal1 4.18 3.72 4.50 4.05
cut v1 4.34 3.885
rect metal2 4.18 3.72 4.50 10.2
cut v2 4.34 10.0
rect metal3 3.94 9.6 4.74 10.4
cut v3 4.34 10.0
rect metal4 3.94 9.6 11.2 10.4

cut mcon 6.73 3.885
rect metal1 6.57 3.72 6.89 4.05
cut v1 6.73 3.885
rect metal2 6.57 3.72 6.89 9.1
cut v2 6.73 8.9
rect metal3 6.33 8.5 7.13 9.3
cut v3 6.73 8.9
rect metal4 6.33 8.5 21.2 9.3

cut mcon 5.535 3.885
rect metal1 5.375 3.72 5.695 4.05
cut v1 5.535 3.885
rect metal2 5.375 3.72 5.695 47.6

# GROUND UNDER THE ARRAY
rect metal3 1.86 10.9 3.2 11.86
cut v2 2.35 11.25
rect metal2 2.15 11.05 2.55 11.45
rect metal2 2.2 0 2.5 11.45
cut v1 2.35 0.2

# PORTS
pin COL metal2 5.375 47.1 5.695 47.6
pin SHS metal1 0.2 0.6 0.7 0.9
pin SHR metal1 0.2 1.1 0.7 1.4
pin SHS_B metal1 0.2 1.6 0.7 1.9
pin SHR_B metal1 0.2 2.1 0.7 2.4
pin CS1 metal4 10.6 20.0 11.2 21.0
pin CR1 metal4 20.6 20.0 21.2 21.0
pin VDDA metal1 8.5 8.45 9.0 8.85
pin GND metal1 8.5 0 9.0 0.4

# OUTPUT
select top cell
gds write build/layout/dds.gds
quit -noprompt
