* Photodiode capacitance, matched dummy and 10 kohm DC returns, without the deck's photocurrent
.subckt photodiode inp inn
cpd inp 0 250f
rrp inp 0 10k
cdum inn 0 250f
rrn inn 0 10k
.ends
