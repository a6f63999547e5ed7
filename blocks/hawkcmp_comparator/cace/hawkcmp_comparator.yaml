#--------------------------------------------------------------
# CACE datasheet: hawkcmp_comparator (single source of limits)
# Every limit the brief fixes is the brief's, as written (spec/brief.tsv; make test compares them);
# a row the brief does not fix keeps the limit it was made with (spec/project_limits.tsv; the trade-offs in docs/spec_revision.md).
# brief: the brief's figure for the row (only on rows the brief fixes)
# paper: the reference paper's figure (0.18 um, 1 V), a comparison only
#--------------------------------------------------------------
name: hawkcmp_comparator
description: Low-power current comparator (improved Wilson inputs, differential stage, gain stage)
PDK: sky130A
cace_format: 5.2

authorship:
  designer: hawkcmp team
  company: hawkcmp
  creation_date: December 16, 2026
  license: Apache 2.0

paths:
  root: ..
  schematic: xschem
  magic: mag
  netlist: netlist
  documentation: docs

pins:
  vdd:
    description: Supply
    type: power
    direction: inout
    Vmin: 1.62
    Vmax: 1.98
  vss:
    description: Ground
    type: ground
    direction: inout
  i1:
    description: Signal current input (current flows into the pin), 0 to 20 uA; drive from a pfet_01v8 mirror on the same vdd (recommended and used by every bench but Rin and compliance - cace/templates/pmirror_drv.sch, 4 units of W=4 L=1 per side; at 20 uA the pin sits at least 0.25 V below vdd)
    type: signal
    direction: input
  i2:
    description: Reference current input (current flows into the pin), 0 to 20 uA; same driver as i1
    type: signal
    direction: input
  out:
    description: Digital output, high when I1 > I2
    type: digital
    direction: output

default_conditions:
  Vvdd:
    description: Supply voltage
    display: vdd
    unit: V
    typical: 1.8
  temperature:
    description: Ambient temperature
    display: Temp
    unit: °C
    typical: 27
  corner:
    description: Process corner (sf = fast n / slow p, fs = slow n / fast p)
    display: Corner
    typical: tt
  i2:
    description: Reference current I2 in uA (plain number, so CACE passes it unscaled)
    display: I2 (uA)
    typical: 10
  cload:
    description: Load on out in fF (plain number); the brief's delay condition is 20 fF
    display: Load (fF)
    typical: 20

# Full sign-off PVT (the flow's "full" set); CI's short set is tt/1.8/27, ss/1.62/125, ff/1.98/-40.
parameters:
  trip_error:
    description: DC trip error (trip - I2), worst |error| over I2
    display: Trip error
    unit: nA
    brief: 50
    spec:
      trip_error:
        minimum:
          value: -50
          fail: true
        maximum:
          value: 50
          fail: true
    only_corner: tt
    tool:
      ngspice:
        template: tb_trip.sch
        format: ascii
        suffix: .data
        variables: [trip_error]
    conditions:
      i2:
        enumerate: [0.5, 5, 10, 15, 19.5]
      corner:
        enumerate: [tt]

  transfer:
    description: Trip from a slow I1 ramp (1 uA/us), for the transfer plot; carries about 1 nA per ns of delay
    display: Trip error, slow ramp
    unit: nA
    spec:
      transfer:
        minimum:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: tb_transfer.sch
        format: ascii
        suffix: .data
        variables: [transfer]
    conditions:
      i2:
        enumerate: [0.5, 5, 10, 15, 19.5]
      corner:
        enumerate: [tt]
      Vvdd:
        enumerate: [1.8]
      temperature:
        enumerate: [27]

  trip_error_all:
    description: DC trip error at every corner (information; the limit applies at tt)
    display: Trip error, all corners
    unit: nA
    spec:
      trip_error_all:
        minimum:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: tb_trip.sch
        format: ascii
        suffix: .data
        variables: [trip_error_all]
    conditions:
      i2:
        enumerate: [0.5, 5, 10, 15, 19.5]

  trip_error_5nA:
    description: Trip error at I2 = 5 nA (the paper's condition, comparison)
    display: Trip error at 5 nA
    unit: nA
    paper: 5 nA resolution
    spec:
      trip_error_5nA:
        minimum:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: tb_trip.sch
        format: ascii
        suffix: .data
        variables: [trip_error_5nA]
    conditions:
      i2:
        enumerate: [0.005]

  tpd:
    description: Propagation delay, I1 steps 1 uA across I2 (I2 -+ 0.5 uA), 20 fF, worse edge (tt)
    display: Delay (tt)
    unit: ns
    brief: 5
    # issue 8's goal: extracted at most 1.4 x the schematic at the typical point
    goal_pex_ratio: 1.4
    paper: 2.2 ns (1 uA, 1 V, 0.18 um)
    only_corner: tt
    spec:
      tpd:
        maximum:
          value: 5
          fail: true
    tool:
      ngspice:
        template: tb_delay.sch
        format: ascii
        suffix: .data
        variables: [tpd, null, null, null]
    conditions:
      ovd:
        enumerate: [0.5]
      corner:
        enumerate: [tt]

  energy:
    description: Energy per decision, block supply current x vdd x delay (tt, I2 = 10 uA, +-0.5 uA steps)
    display: Energy per decision
    unit: fJ
    paper: 209 fJ (95 uW x 2.2 ns)
    only_corner: tt
    spec:
      energy:
        maximum:
          value: any
    tool:
      ngspice:
        template: tb_delay.sch
        format: ascii
        suffix: .data
        variables: [null, null, null, energy]
    conditions:
      ovd:
        enumerate: [0.5]
      corner:
        enumerate: [tt]

  tpd_corners:
    description: Propagation delay at every non-tt corner, worse edge
    display: Delay (corners)
    unit: ns
    brief: 10
    except_corner: tt
    spec:
      tpd_corners:
        maximum:
          value: 10
          fail: true
    tool:
      ngspice:
        template: tb_delay.sch
        format: ascii
        suffix: .data
        variables: [tpd_corners, null, null, null]
    conditions:
      ovd:
        enumerate: [0.5]

  tpd_paper:
    description: Delay with 1 uA overdrive each side (the paper's condition, comparison)
    display: Delay, 1 uA overdrive
    unit: ns
    paper: 2.2 ns
    spec:
      tpd_paper:
        maximum:
          value: any
    tool:
      ngspice:
        template: tb_delay.sch
        format: ascii
        suffix: .data
        variables: [tpd_paper, null, null, null]
    conditions:
      ovd:
        enumerate: [1]

  tpd_thr:
    description: Delay at each flash threshold over the delay at 10 uA at the same PVT point (I1 steps I2 -+ 0.5 uA, 20 fF, worse edge; the delay bench at each I2, the ratio taken by the flow, ratio_to); the flash slice's thresholds are 2.5 to 17.5 uA
    display: Delay at a threshold / at 10 uA
    unit: x
    ratio_to:
      i2: 10
    spec:
      tpd_thr:
        maximum:
          value: 1.5
          fail: true
    tool:
      ngspice:
        template: tb_delay.sch
        format: ascii
        suffix: .data
        variables: [tpd_thr, null, null, null]
    conditions:
      i2:
        enumerate: [2.5, 5, 7.5, 10, 12.5, 15, 17.5]
      ovd:
        enumerate: [0.5]

  tpd_thr_ns:
    description: Delay at each flash threshold (the numerator of the row above; worse edge)
    display: Delay at the flash thresholds
    unit: ns
    spec:
      tpd_thr_ns:
        maximum:
          value: any
    tool:
      ngspice:
        template: tb_delay.sch
        format: ascii
        suffix: .data
        variables: [tpd_thr_ns, null, null, null]
    conditions:
      i2:
        enumerate: [2.5, 5, 7.5, 10, 12.5, 15, 17.5]
      ovd:
        enumerate: [0.5]

  ibias:
    description: The bias cell's reference current (MB1's drain current; the tail and the Wilsons' sinks copy it), I1 = I2 = 10 uA
    display: Bias reference current
    unit: uA
    spec:
      ibias:
        minimum:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: tb_ibias.sch
        format: ascii
        suffix: .data
        variables: [ibias, null, null]

  startup:
    description: Start-up, out's level on its correct side as a fraction of vdd, 2 us after vdd ramps from 0 in 1 us or 1 ms with the inputs held at each ordered pair of 0, 10, 20 uA (I1 != I2)
    display: Start-up, output level
    unit: V/V
    spec:
      startup:
        minimum:
          value: 0.9
          fail: true
    tool:
      ngspice:
        template: tb_startup.sch
        format: ascii
        suffix: .data
        variables: [startup, null]
    conditions:
      ramp:
        description: vdd ramp time from 0 (us)
        enumerate: [1, 1000]
      i2:
        enumerate: [0, 10, 20]
      k:
        description: I1 = (I2 + 10 k) mod 30 uA
        enumerate: [1, 2]

  startup_idd:
    description: Start-up, the block's supply current 2 us after the same ramps; a bias that stays off leaves only the Wilson legs (I/8 each, at most 2.5 uA)
    display: Start-up, supply current
    unit: uA
    spec:
      startup_idd:
        minimum:
          value: 5
          fail: true
    tool:
      ngspice:
        template: tb_startup.sch
        format: ascii
        suffix: .data
        variables: [null, startup_idd]
    conditions:
      ramp:
        description: vdd ramp time from 0 (us)
        enumerate: [1, 1000]
      i2:
        enumerate: [0, 10, 20]
      k:
        description: I1 = (I2 + 10 k) mod 30 uA
        enumerate: [1, 2]

  compliance:
    description: Input compliance, vdd minus the pin voltage with 20 uA into each input (worse pin); a pfet_01v8 mirror output needs about 0.25 V
    display: Input compliance
    unit: V
    spec:
      compliance:
        minimum:
          value: 0.25
          fail: true
    tool:
      ngspice:
        template: tb_compliance.sch
        format: ascii
        suffix: .data
        variables: [compliance, null, null, null]
    conditions:
      iin:
        enumerate: [20]

  pin_voltage:
    description: Input pin voltage with 20 uA into each input (higher pin), the compliance a source driving i1 or i2 must have (the sample-and-hold's out range ends here)
    display: Input pin voltage at 20 uA
    unit: V
    spec:
      pin_voltage:
        maximum:
          value: any
    tool:
      ngspice:
        template: tb_compliance.sch
        format: ascii
        suffix: .data
        variables: [null, null, null, pin_voltage]
    conditions:
      iin:
        enumerate: [20]

  rin:
    description: Small-signal input resistance at i1 and i2 (worse), I1 = I2 = 10 and 19.5 uA
    display: Input resistance
    unit: kohm
    brief: 10
    spec:
      rin:
        maximum:
          value: 10
          fail: true
    tool:
      ngspice:
        template: tb_rin.sch
        format: ascii
        suffix: .data
        variables: [rin, null, null]
    conditions:
      ibias:
        enumerate: [10, 19.5]

  rin_low:
    description: Input resistance at I1 = I2 = 0.5 uA (the brief's 10 kohm holds on every input-resistance row; weak-inversion floor in docs/spec_revision.md)
    display: Input resistance at 0.5 uA
    unit: kohm
    brief: 10
    spec:
      rin_low:
        maximum:
          value: 10
          fail: true
    tool:
      ngspice:
        template: tb_rin.sch
        format: ascii
        suffix: .data
        variables: [rin_low, null, null]
    conditions:
      ibias:
        enumerate: [0.5]

  idd:
    description: Static supply current, output settled, worse state (I1 = I2 +- 1 uA)
    display: Supply current
    unit: uA
    brief: 60
    paper: 95 uW at 1 V (95 uA)
    spec:
      idd:
        maximum:
          value: 60
          fail: true
    tool:
      ngspice:
        template: tb_idd.sch
        format: ascii
        suffix: .data
        variables: [idd, null, null]
    conditions:
      i2:
        enumerate: [0.5, 10, 19.5]
      ovd:
        enumerate: [1]

  idd_balanced:
    description: Supply current with I1 = I2 = 10 uA (output near mid-rail); the minimum catches a dead tail or bias
    display: Supply current, balanced
    unit: uA
    brief: 60
    spec:
      idd_balanced:
        minimum:
          value: 20
          fail: true
        maximum:
          value: 60
          fail: true
    tool:
      ngspice:
        template: tb_idd.sch
        format: ascii
        suffix: .data
        variables: [idd_balanced, null, null]
    conditions:
      i2:
        enumerate: [10]
      ovd:
        enumerate: [0]

  voh:
    description: Output high level as a fraction of vdd, I1 = I2 + 1 uA
    display: VOH
    unit: V/V
    brief: 0.9
    spec:
      voh:
        minimum:
          value: 0.9
          fail: true
    tool:
      ngspice:
        template: tb_vout.sch
        format: ascii
        suffix: .data
        variables: [voh, null]

  vol:
    description: Output low level as a fraction of vdd, I1 = I2 - 1 uA
    display: VOL
    unit: V/V
    brief: 0.1
    spec:
      vol:
        maximum:
          value: 0.1
          fail: true
    tool:
      ngspice:
        template: tb_vout.sch
        format: ascii
        suffix: .data
        variables: [null, vol]

  line_step:
    description: Worst distance of out from vdd/2 on its correct side while vdd steps 1.62-1.98-1.62 V
    display: Line-step margin
    unit: V
    spec:
      line_step:
        minimum:
          value: 0
          fail: true
    supply_swept: false
    tool:
      ngspice:
        template: tb_linestep.sch
        format: ascii
        suffix: .data
        variables: [line_step]
    conditions:
      ovd:
        enumerate: [1, -1]

  offset:
    description: Mismatch offset (trip - I2) at I2 = 10 uA, fixed-seed Monte Carlo; row is 3 sigma
    display: Offset, 3 sigma
    unit: nA
    brief: 300
    spec:
      offset:
        maximum:
          value: 300
          fail: true
          calculation: 3sigma
    monte_carlo: true
    tool:
      ngspice:
        template: tb_offset.sch
        format: ascii
        suffix: .data
        variables: [offset]
    conditions:
      seed:
        enumerate: [12345]
      iterations:
        description: number of draws, looped inside one deck (sign-off and CI alike)
        enumerate: [40]

  width:
    description: Layout bounding box width (the brief's area is 100 x 100 um; width and height are held apart)
    display: Width
    unit: um
    brief: 100
    spec:
      width:
        maximum:
          value: 100
          fail: true
    tool: magic_area

  height:
    description: Layout bounding box height
    display: Height
    unit: um
    brief: 100
    spec:
      height:
        maximum:
          value: 100
          fail: true
    tool: magic_area
