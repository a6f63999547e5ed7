# caseblk: attempts (test case for flow/release.tcl; written by hand)

## Row: tpd

### Analysis
The delay is the charge on d1 over the pair's current: tau = 175 kohm x 40 fF = 7 ns, 3 tau past 5 ns.

### Attempt 1: v1 sizing
Measured: 24.9 ns at tt
Limited by: d1 capacitance

### Attempt 2: speed-first sizing
Measured: 6.7 ns at tt
Limited by: the tail in triode

## Row: offset

### Analysis
Rin x sigma_I >= sigma_V: 300 nA 3 sigma with Rin 10 kohm needs sigma_V 1 mV, 100 um^2 per matched device.

### Attempt 1: v1 sizing
Measured: 845 nA
Limited by: pair area

### Attempt 2: offset-first sizing
Measured: 410 nA
Limited by: M1 area against compliance

### Attempt 3: large pair
Measured: 350 nA
Limited by: load mismatch
