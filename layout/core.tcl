drc off
units microns
snap internal
foreach leaf {pixel col_load dds} {
    gds read build/layout/$leaf.gds
}
cellname create core
load core
source layout/shapes.tcl

# PLACEMENT
# The pixels are mirrored about their shared select well, 1.5 um clear of the load's MIM.
getcell dds child 0 0 parent 0 0
getcell col_load child 0 0 parent 0 48.5
getcell pixel child 0 0 parent 0 62.6
getcell pixel v child 0 0 parent 0 71.84

# COLUMN LINE
# From the pixels' met3 line down through the load's COL bar to the switches.
cut v2 7.35 62.95
rect metal2 7.165 62.8 7.535 63.1
rect metal2 7.2 53.8 7.5 63.1
rect metal2 5.375 47.6 5.695 54.0

# VDDA
# The pixels' line joins the load's MIM bottom plate, and a met2 line on the right takes it to the switches.
rect metal3 10.35 61.0 10.85 62.6
rect metal1 9.0 8.45 9.7 8.85
cut v1 9.4 8.65
rect metal2 9.24 8.5 22.6 8.8
rect metal2 22.2 8.5 22.6 49.5
rect metal1 19.71 49.0 22.7 49.45
cut v1 22.4 49.225

# GROUND AND VCONT
rect metal1 -1.6 0 0 0.4
rect metal1 -1.6 62.6 0 62.96
rect metal1 -1.6 71.48 0 71.84
rect metal2 -1.4 0 -1.0 71.84
foreach y {0.2 62.78 71.66} {
    cut v1 -1.2 $y
}
rect metal1 -0.8 63.66 0 63.96
rect metal1 -0.8 70.48 0 70.78
rect metal2 -0.65 63.6 -0.35 70.84
cut v1 -0.5 63.81
cut v1 -0.5 70.63

# PORTS
pin PD0 metal1 0.53 64.16 0.76 64.58
pin PD1 metal1 0.53 69.86 0.76 70.28
pin FD0 metal2 0.4 64.9 3.8 66.23
pin FD1 metal2 0.4 68.21 3.8 69.54
pin VCONT metal2 -0.65 64.0 -0.35 70.0
pin RST0 metal1 0.5 63.16 1.0 63.46
pin RST1 metal1 0.5 70.98 1.0 71.28
pin SEL_B0 metal2 0.5 66.84 1.0 67.10
pin SEL_B1 metal2 0.5 67.34 1.0 67.60
pin VRST metal3 9.475 66.0 9.975 67.0
pin COL metal3 7.1 66.0 7.6 67.0
pin VBP metal1 1.0 58.4 1.5 58.7
pin SHS metal1 0.2 0.6 0.7 0.9
pin SHS_B metal1 0.2 1.6 0.7 1.9
pin SHR metal1 0.2 1.1 0.7 1.4
pin SHR_B metal1 0.2 2.1 0.7 2.4
pin CS1 metal4 10.6 20.0 11.2 21.0
pin CR1 metal4 20.6 20.0 21.2 21.0
pin VDDA metal3 10.35 66.0 10.85 67.0
pin GND metal2 -1.4 30.0 -1.0 31.0

# OUTPUT
select top cell
gds write build/layout/core.gds
quit -noprompt
