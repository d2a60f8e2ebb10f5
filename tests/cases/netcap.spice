* ----------------------------------------------------------------------------
* netcap.spice  Capacitors with known sums for netcap.py
* ----------------------------------------------------------------------------
.subckt pair DA DB GA GB VSS
C1 DA__n1 VSS 1f
C2 VSS DB 1.5f
C3 DA GB__x2 0.25fF
C4 GA__n1 DB 2.5e-16
C5 DB__n0 DA__n3
+ 0.5f
C6 GA GB 1e-3p
C7 DA__n1 DA__n2 100a
R1 DA__n1 DA__n2 3.1
.ends
