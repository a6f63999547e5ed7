# hawkcmp_sh

- Description: Switched-current sample-and-hold (pfet memory in triode with a regulated drain, bootstrapped sampling switch with dummy)
- PDK: sky130A

## Authorship

- Designer: hawkcmp team
- Company: hawkcmp
- Created: December 16, 2026
- License: Apache 2.0
- Last modified: None

## Pins

- vdd
  + Description: Supply
  + Type: power
  + Direction: inout
  + Vmin: 1.62
  + Vmax: 1.98
- vss
  + Description: Ground
  + Type: ground
  + Direction: inout
- in
  + Description: Input current 0 to 20 uA, flowing OUT of the pin into an upstream sink (e.g. an nfet_01v8 mirror output, as every bench uses - cace/templates/nmirror_snk.sch); during sample the pin sits 0.3-1.0 V above vss
  + Type: signal
  + Direction: inout
- out
  + Description: During hold the held current flows OUT of the pin (into the comparator's i1); out may sit anywhere from 0.3 V to the comparator's highest pin voltage (1.35 V) at every supply
  + Type: signal
  + Direction: inout
- clk
  + Description: Clock, rail to rail; high = sample (track), low = hold
  + Type: digital
  + Direction: input

## Default Conditions

- Vvdd
  + Description: Supply voltage
  + Display: vdd
  + Unit: V
  + Typical: 1.8
- temperature
  + Description: Ambient temperature
  + Display: Temp
  + Unit: °C
  + Typical: 27
- corner
  + Description: Process corner (sf = fast n / slow p, fs = slow n / fast p)
  + Display: Corner
  + Typical: tt
- iin
  + Description: Input current in uA (plain number, so CACE passes it unscaled)
  + Display: Iin (uA)
  + Typical: 10
- vout
  + Description: Voltage held on out during hold (V); 0.9 V is mid-range of the comparator's input pin
  + Display: Vout
  + Unit: V
  + Typical: 0.9
- dummy
  + Description: 1 = the circuit as drawn; 0 = dummy switch made ineffective (information rows only)
  + Display: Dummy
  + Typical: 1
- g_start
  + Description: Start of the held node g, in volts below vdd (hold benches; 1.1 V conducts at every PVT point, 0 is g at vdd as after a power-up)
  + Display: g start below vdd
  + Unit: V
  + Typical: 1.1
- t_sample
  + Description: Sample width in ns at which the settling row is judged (the brief's 200 ns); the shortest-sampling-time search ends there
  + Display: Sample width (ns)
  + Typical: 200
- settle_tol
  + Description: Settling tolerance in nA, the shortest-sampling-time search's pass mark (0.5 % of the 20 uA step, as the settling row)
  + Display: Settling tolerance (nA)
  + Typical: 100
- t_droop
  + Description: Droop window in us, from 100 ns into hold (the brief's 1 us)
  + Display: Droop window (us)
  + Typical: 1

## Symbol

![Symbol of hawkcmp_sh](hawkcmp_sh_symbol.svg)

## Schematic

![Schematic of hawkcmp_sh](hawkcmp_sh_schematic.svg)

## Layout

![Layout of hawkcmp_sh with white background](hawkcmp_sh_w.png)
![Layout of hawkcmp_sh with black background](hawkcmp_sh_b.png)
