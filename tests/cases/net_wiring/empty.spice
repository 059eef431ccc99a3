* no capacitor at all
.subckt empty a b
R0 a b 1k
.ends
