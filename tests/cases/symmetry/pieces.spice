* ==============================================================================
* pieces.spice   Nets split into pieces as "rc" parasitics write them
* ==============================================================================
.SUBCKT pair_case da DB GA GB S B
X1 S__t0 GA__t0 DA__t0 B sg13_hv_nmos w=2u l=1u ng=1 m=1
X2 S__t1 GB__t0 DB__t0 B sg13_hv_nmos w=2u l=1u ng=1 m=1
R1 DA DA__t0 20.5
R2 DA DA__t1 20.5
R3 DB DB__t0 21.5
R4 GA GA__t0 15.2
R5 GA GA__t1 15.2
R6 GB GB__t0 16.1
R7 S S__t0 0.8
R8 S S__t1 0.8
c1 DA__t0 S__t0 0.6f
c2 da__t1 S__t1 0.6f
c3 DA__t0 DA__t1 5f
c4 DB__t0 S__t0 1f
C5 DB__t0 GA__t0
* value on the next line
+ 0.25f
C6 DA__t1 GB__t0 0.05f $ across the pair
C7 GA__t1 0 1.75f
C8 GB__t0 B 2.2f
C9 DB DBX 0.2f
.ENDS pair_case
