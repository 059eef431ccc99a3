* a capacitor with no value
.subckt garbled a b
C0 a b
C1 a b 1f
.ends
