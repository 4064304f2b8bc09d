* Garbled case: a capacitor whose value is not a number
.subckt CASE n1 n2 VSS
C1 n1 VSS two_femto
.ends CASE
