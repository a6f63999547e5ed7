# hawkcmp_comparator

- Description: Low-power current comparator (improved Wilson inputs, differential stage, gain stage)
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
- i1
  + Description: Signal current input (current flows into the pin), 0 to 20 uA; drive from a pfet_01v8 mirror on the same vdd (recommended and used by every bench but Rin and compliance - cace/templates/pmirror_drv.sch, 4 units of W=4 L=1 per side; at 20 uA the pin sits at least 0.25 V below vdd)
  + Type: signal
  + Direction: input
- i2
  + Description: Reference current input (current flows into the pin), 0 to 20 uA; same driver as i1
  + Type: signal
  + Direction: input
- out
  + Description: Digital output, high when I1 > I2
  + Type: digital
  + Direction: output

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
- i2
  + Description: Reference current I2 in uA (plain number, so CACE passes it unscaled)
  + Display: I2 (uA)
  + Typical: 10

## Symbol

![Symbol of hawkcmp_comparator](hawkcmp_comparator_symbol.svg)

## Schematic

![Schematic of hawkcmp_comparator](hawkcmp_comparator_schematic.svg)

## Layout

![Layout of hawkcmp_comparator with white background](hawkcmp_comparator_w.png)
![Layout of hawkcmp_comparator with black background](hawkcmp_comparator_b.png)
