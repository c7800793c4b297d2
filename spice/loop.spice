* LOOP: REPLICA, OTA AND BIAS
.subckt loop PDREP VCONT VBP VBN VDDA GND
xreplica PDREP VCONT VDDA GND replica
xota GND PDREP PDREP VCONT IB VDDA GND ota
xbias VBP VBN IB VDDA GND bias

* estimated wire loads
cpdrep PDREP GND 2f
cib IB GND 5f
.ends loop

* GATE LINE
* Three RC sections for 65,536 pixel gates. cgl is 65,536 x the drawn pixel's VCONT capacitance,
* 9.06 fF from its extracted gate current at 1 kHz at tt (VCONT 0.376 V): 5.4 fF of CG gate and the
* rest wire. loop_ac remeasures it at each corner.
.subckt gate_line NEAR FAR GND cgl=594p rgl=3k
r1 NEAR n1 {rgl/3}
c1 n1 GND {cgl/3}
r2 n1 n2 {rgl/3}
c2 n2 GND {cgl/3}
r3 n2 FAR {rgl/3}
c3 FAR GND {cgl/3}
.ends gate_line
