* Coil fixture

* Off-chip coil: 200 nH, Q 20 at 112 MHz, 9.1 pF self-capacitance.
* The loss resistor carries the current that the efficiency is taken from,
* through the zero-volt sense source vloss.
.subckt coil_fixture COILP COILN VSS
cpadp COILP VSS 0.15p
cpadn COILN VSS 0.15p
lbondp COILP terma 1n
lbondn COILN termb 1n
lcoil terma mid 200n
vloss mid lossy 0
rloss lossy termb 7.037
cself terma termb 9.1p
.ends coil_fixture
