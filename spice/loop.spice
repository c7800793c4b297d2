* LOOP: REPLICA, OTA, BIAS AND GATE-LINE FILTER
* The OTA holds the replica on VLOOP, compensated there by C_C. The array's gate line VCONT hangs
* from VLOOP through the filter, whose bypass (BYPASS high) is closed until the loop has settled.
.subckt loop PDREP VLOOP VCONT BYPASS VBP VBN VDDA GND
xreplica PDREP VLOOP VDDA GND replica
xota GND PDREP PDREP VLOOP IB VDDA GND ota
xbias VBP VBN IB VDDA GND bias
xfilter VLOOP VCONT BYPASS IB VDDA GND filter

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
