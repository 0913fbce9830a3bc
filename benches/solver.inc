* NAKIVA chain benches' solver: KLU, since the default sparse solver pivots slowly at -40 C,
* and a 1 TOhm shunt on every node, since KLU can find the degeneration midpoint singular
* while an operating point is sought. The noise bench keeps the sparse solver.
.option klu rshunt=1e12
