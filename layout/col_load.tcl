drc off
units microns
snap internal
cellname create col_load
load col_load
source layout/shapes.tcl

# LOAD
# Eight W=8 L=2 gates on one diffusion, sources (VDDA) at both ends.
set pitch 2.29
rect nwell 0.67 0.22 19.94 10.0
rect mvpdiff 1.0 1.5 19.61 9.5
rect mvnsd 1.0 0.55 19.61 0.84
rect mvnsc 1.2 0.61 19.4 0.78
rect locali 1.1 0.55 19.5 0.84
rect mcon 1.2 0.61 19.4 0.78
rect metal1 0.9 0.5 19.71 0.95

for {set k 0} {$k < 9} {incr k} {
    set x [expr {1.145 + $k * $pitch}]
    rect mvpdc [expr {$x - 0.085}] 1.56 [expr {$x + 0.085}] 9.44
    rect locali [expr {$x - 0.085}] 1.48 [expr {$x + 0.085}] 9.52
    rect mcon [expr {$x - 0.085}] 1.56 [expr {$x + 0.085}] 9.44
    if {$k % 2 == 0} {
        rect metal1 [expr {$x - 0.115}] 0.5 [expr {$x + 0.115}] 9.5
    } else {
        rect metal1 [expr {$x - 0.115}] 1.5 [expr {$x + 0.115}] 9.5
        rect metal1 [expr {$x - 0.16}] 5.34 [expr {$x + 0.16}] 5.66
        box [expr {$x - 0.13}] 5.37 [expr {$x + 0.13}] 5.63
        paint v1
    }
}
rect metal2 1.0 5.3 19.61 5.7

for {set k 0} {$k < 8} {incr k} {
    set x [expr {1.29 + $k * $pitch}]
    rect poly $x 1.37 [expr {$x + 2.0}] 9.8
    rect pc [expr {$x + 0.3}] 9.965 [expr {$x + 1.7}] 10.135
    rect locali [expr {$x + 0.22}] 9.965 [expr {$x + 1.78}] 10.135
    rect mcon [expr {$x + 0.3}] 9.965 [expr {$x + 1.7}] 10.135
}
rect poly 1.29 9.8 19.32 10.3
rect metal1 1.0 9.9 19.61 10.2

# VBP FILTER
# The MIM lies over the load, its bottom plate on VDDA.
rect metal3 2.86 0.46 15.14 12.74
rect mimcap 3.0 0.6 15.0 12.6
rect metal3 1.3 0.46 2.86 1.06
rect metal2 1.3 0.5 1.9 1.02
box 1.47 0.62 1.73 0.88
paint v1
box 1.46 0.61 1.74 0.89
paint v2

rect mimcc 4.0 4.0 14.0 11.0
rect metal4 3.8 3.8 14.2 11.2
rect metal4 14.2 9.6 18.0 10.6
rect metal3 17.1 9.7 17.9 10.5
box 17.34 9.94 17.66 10.26
paint v3
box 17.36 9.91 17.64 10.19
paint v2
rect metal2 17.3 9.91 17.7 10.19
box 17.37 9.92 17.63 10.18
paint v1

# PORTS
pin COL metal2 1.0 5.3 1.5 5.7
pin VBP metal1 1.0 9.9 1.5 10.2
pin VDDA metal1 0.9 0.5 1.4 0.95

# OUTPUT
select top cell
gds write build/layout/col_load.gds
quit -noprompt
