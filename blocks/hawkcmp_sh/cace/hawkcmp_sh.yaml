#--------------------------------------------------------------
# CACE datasheet: hawkcmp_sh (single source of limits)
# Every limit the brief fixes is the brief's, as written (spec/brief.tsv; make test compares them);
# a row the brief does not fix keeps the limit it was made with (spec/project_limits.tsv; the trade-offs in docs/spec_revision.md).
# brief: the brief's figure for the row (only on rows the brief fixes)
#--------------------------------------------------------------
name: hawkcmp_sh
description: Switched-current sample-and-hold (pfet memory in triode with a regulated drain, bootstrapped sampling switch with dummy)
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
  in:
    description: Input current 0 to 20 uA, flowing OUT of the pin into an upstream sink (e.g. an nfet_01v8 mirror output, as every bench uses - cace/templates/nmirror_snk.sch); during sample the pin sits 0.3-1.0 V above vss
    type: signal
    direction: inout
  out:
    description: During hold the held current flows OUT of the pin (into the comparator's i1); out may sit anywhere from 0.3 V to the comparator's highest pin voltage (1.35 V) at every supply
    type: signal
    direction: inout
  clk:
    description: Clock, rail to rail; high = sample (track), low = hold
    type: digital
    direction: input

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
  iin:
    description: Input current in uA (plain number, so CACE passes it unscaled)
    display: Iin (uA)
    typical: 10
  vout:
    description: Voltage held on out during hold (V); 0.9 V is mid-range of the comparator's input pin
    display: Vout
    unit: V
    typical: 0.9
  dummy:
    description: 1 = the circuit as drawn; 0 = dummy switch made ineffective (information rows only)
    display: Dummy
    typical: 1
  g_start:
    description: Start of the held node g, in volts below vdd (hold benches; 1.1 V conducts at every PVT point, 0 is g at vdd as after a power-up)
    display: g start below vdd
    unit: V
    typical: 1.1
  t_sample:
    description: Sample width in ns at which the settling row is judged (the brief's 200 ns); the shortest-sampling-time search ends there
    display: Sample width (ns)
    typical: 200
  settle_tol:
    description: Settling tolerance in nA, the shortest-sampling-time search's pass mark (0.5 % of the 20 uA step, as the settling row)
    display: Settling tolerance (nA)
    typical: 100
  t_droop:
    description: Droop window in us, from 100 ns into hold (the brief's 1 us)
    display: Droop window (us)
    typical: 1

parameters:
  settle_err:
    description: Held current 100 ns into hold minus the settled input, after the input steps 0 -> 20 uA as a 200 ns sample starts
    display: Settling error, 200 ns sample
    unit: nA
    brief: 100
    spec:
      settle_err:
        minimum:
          value: -100
          fail: true
        maximum:
          value: 100
          fail: true
    tool:
      ngspice:
        template: tb_settle.sch
        format: ascii
        suffix: .data
        variables: [settle_err, null]
    conditions:
      iin:
        enumerate: [20]

  t_sample_min:
    description: Shortest sample width (40 to 200 ns in 20 ns steps) whose held current is within 100 nA of the settled input after the 0 -> 20 uA step; the issue's quick study measured 60-80 ns at the worst corner (goal)
    display: Shortest sampling time
    unit: ns
    brief: 200
    goal: 80
    spec:
      t_sample_min:
        maximum:
          value: 200
          fail: true
    tool:
      ngspice:
        template: tb_settle.sch
        format: ascii
        suffix: .data
        variables: [null, t_sample_min]
    conditions:
      iin:
        enumerate: [20]

  hold_error:
    description: Sample-to-hold error (charge injection and feedthrough) of the held current 100 ns into hold, against the input at the end of the sample; steady input
    display: Sample-to-hold error
    unit: nA
    spec:
      hold_error:
        minimum:
          value: -50
          fail: true
        maximum:
          value: 50
          fail: true
    tool:
      ngspice:
        template: tb_hold.sch
        format: ascii
        suffix: .data
        variables: [hold_error, null, null]
    conditions:
      iin:
        enumerate: [1, 10, 20]

  hold_error_nodummy:
    description: The same error with the dummy switch made ineffective (information - what the dummy is worth)
    display: Sample-to-hold error, no dummy
    unit: nA
    spec:
      hold_error_nodummy:
        minimum:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: tb_hold.sch
        format: ascii
        suffix: .data
        variables: [hold_error_nodummy, null, null]
    conditions:
      iin:
        enumerate: [1, 10, 20]
      dummy:
        enumerate: [0]

  droop:
    description: Change of the held current from 100 ns to 1.1 us into hold (1 us), 20 uA input, at the brief's point (ff, 1.98 V, 125 C; run in every set)
    display: Hold droop over 1 us (ff 1.98 V 125 C)
    unit: nA
    brief: 50
    spec:
      droop:
        minimum:
          value: -50
          fail: true
        maximum:
          value: 50
          fail: true
    tool:
      ngspice:
        template: tb_hold.sch
        format: ascii
        suffix: .data
        variables: [null, droop, null]
    conditions:
      iin:
        enumerate: [20]
      corner:
        enumerate: [ff]
      Vvdd:
        enumerate: [1.98]
      temperature:
        enumerate: [125]

  droop_all:
    description: The same droop at every PVT point of the set (beyond the brief's one point; limit set with the block)
    display: Hold droop over 1 us, every PVT point
    unit: nA
    spec:
      droop_all:
        minimum:
          value: -50
          fail: true
        maximum:
          value: 50
          fail: true
    tool:
      ngspice:
        template: tb_hold.sch
        format: ascii
        suffix: .data
        variables: [null, droop_all, null]
    conditions:
      iin:
        enumerate: [20]

  startup:
    description: Sample-to-hold error of the second sample after a start with the held node at vdd (M1 off, as a power-up can leave it; the first sample must bring it back), 1 and 20 uA
    display: Error after a start with g at vdd
    unit: nA
    spec:
      startup:
        minimum:
          value: -50
          fail: true
        maximum:
          value: 50
          fail: true
    tool:
      ngspice:
        template: tb_hold.sch
        format: ascii
        suffix: .data
        variables: [startup, null, null]
    conditions:
      iin:
        enumerate: [1, 20]
      g_start:
        enumerate: [0]

  compliance:
    description: Sample-to-hold error at 20 uA with out held at the ends of its range (0.3 V and the comparator's highest pin, 1.35 V)
    display: Error over the out range
    unit: nA
    spec:
      compliance:
        minimum:
          value: -50
          fail: true
        maximum:
          value: 50
          fail: true
    tool:
      ngspice:
        template: tb_hold.sch
        format: ascii
        suffix: .data
        variables: [compliance, null, null]
    conditions:
      iin:
        enumerate: [20]
      vout:
        enumerate: [0.3, 1.35]

  compliance_droop:
    description: Droop over 1 us at 20 uA with out at the ends of its range (0.3 V, 1.35 V)
    display: Droop over the out range
    unit: nA
    spec:
      compliance_droop:
        minimum:
          value: -50
          fail: true
        maximum:
          value: 50
          fail: true
    tool:
      ngspice:
        template: tb_hold.sch
        format: ascii
        suffix: .data
        variables: [null, compliance_droop, null]
    conditions:
      iin:
        enumerate: [20]
      vout:
        enumerate: [0.3, 1.35]

  mc_error:
    description: Sample-to-hold error at 10 uA with mismatch, fixed-seed Monte Carlo; row is 3 sigma
    display: Error with mismatch, 3 sigma
    unit: nA
    spec:
      mc_error:
        maximum:
          value: 50
          fail: true
          calculation: 3sigma
    monte_carlo: true
    tool:
      ngspice:
        template: tb_mc.sch
        format: ascii
        suffix: .data
        variables: [mc_error]
    conditions:
      seed:
        enumerate: [12345]
      iterations:
        enumerate: [40]

  ron:
    description: Sampling-switch on-resistance at the end of a 10 uA sample, bootstrapped, at 1.8 V
    display: Switch Ron, bootstrapped
    unit: kohm
    supply_swept: false
    spec:
      ron:
        maximum:
          value: any
    tool:
      ngspice:
        template: tb_ron.sch
        format: ascii
        suffix: .data
        variables: [ron, null, null, null]

  ron_plain:
    description: The same switch with a plain gate at vdd and its body on vss (replica, for comparison), at 1.8 V
    display: Switch Ron, plain gate
    unit: kohm
    supply_swept: false
    spec:
      ron_plain:
        maximum:
          value: any
    tool:
      ngspice:
        template: tb_ron.sch
        format: ascii
        suffix: .data
        variables: [null, ron_plain, null, null]

  ron_ratio:
    description: Worst-to-best on-resistance over supply (1.62, 1.8, 1.98 V) at each corner and temperature, bootstrapped
    display: Ron spread over supply, bootstrapped
    unit: ''
    supply_swept: false
    spec:
      ron_ratio:
        maximum:
          value: any
    tool:
      ngspice:
        template: tb_ron.sch
        format: ascii
        suffix: .data
        variables: [null, null, ron_ratio, null]

  ron_ratio_plain:
    description: Worst-to-best on-resistance over supply, plain gate at vdd
    display: Ron spread over supply, plain gate
    unit: ''
    supply_swept: false
    spec:
      ron_ratio_plain:
        maximum:
          value: any
    tool:
      ngspice:
        template: tb_ron.sch
        format: ascii
        suffix: .data
        variables: [null, null, null, ron_ratio_plain]

  idd:
    description: Supply current averaged over one clock period at 1 MS/s (300 ns sample), 20 uA input; includes the 20 uA the block sources
    display: Supply current, clocked
    unit: uA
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
        variables: [idd, null]
    conditions:
      iin:
        enumerate: [20]

  idd_static:
    description: Supply current during hold, away from clock edges, 20 uA input (the held current included)
    display: Supply current, static
    unit: uA
    spec:
      idd_static:
        maximum:
          value: any
    tool:
      ngspice:
        template: tb_idd.sch
        format: ascii
        suffix: .data
        variables: [null, idd_static]
    conditions:
      iin:
        enumerate: [20]

  stress:
    description: Largest voltage between any two terminals of any device over steady sample/hold cycles (every device of the netlist, after the first cycle); 1.98 V + 5 %
    display: Device stress
    unit: V
    spec:
      stress:
        maximum:
          value: 2.079
          fail: true
    tool:
      ngspice:
        template: tb_stress.sch
        format: ascii
        suffix: .data
        variables: [stress, null]
    conditions:
      iin:
        enumerate: [0, 20]
      vout:
        enumerate: [0.3, 1.35]

  stress_startup:
    description: "The same from power-up (t = 0, held node discharged); the first sample boosts the gate of S1 against a held node at 0 V (information, see docs/design_note.md)"
    display: Device stress, first cycle from power-up
    unit: V
    spec:
      stress_startup:
        maximum:
          value: any
    tool:
      ngspice:
        template: tb_stress.sch
        format: ascii
        suffix: .data
        variables: [null, stress_startup]
    conditions:
      iin:
        enumerate: [0, 20]
      vout:
        enumerate: [0.3, 1.35]

  noise:
    description: Noise of the held current at 10 uA, rms - the noise on g integrated over all frequencies while tracking (kT/C through the diode-connected loop, with the loop's device noise), frozen by the falling edge, times gm1; beside the hand estimate in docs/hand_analysis.md
    display: Held-current noise (rms)
    unit: nA
    spec:
      noise:
        maximum:
          value: any
    tool:
      ngspice:
        template: tb_noise.sch
        format: ascii
        suffix: .data
        variables: [noise, null, null]
    conditions:
      iin:
        enumerate: [10]

  area:
    description: Layout bounding box area
    display: Area
    unit: um^2
    spec:
      area:
        maximum:
          value: 12000
          fail: true
    tool: magic_area

  cosim_errors:
    description: "Co-simulation with the comparator (out wired straight to its i1, i2 = 10 uA from a pfet mirror, one vdd, 1 MS/s, 300 ns sample): wrong decisions at the end of hold (against I_in at the end of the sample > the current into i2) over a slow ramp across 10 uA and a 0 / 20 uA / near-10 uA step pattern, counted where |I_in - I_i2| >= guard (hold_error 50 nA + the comparator's trip_error 50 nA); both blocks extracted on -source pex"
    display: Co-simulation, wrong decisions
    unit: ''
    spec:
      cosim_errors:
        maximum:
          value: 0
          fail: true
    pvt_set: short
    tool:
      ngspice:
        template: tb_cosim.sch
        format: ascii
        suffix: .data
        variables: [cosim_errors, null, null, null, null, null]
    conditions:
      guard:
        enumerate: [100]

  cosim_min_diff:
    description: Smallest |I_in - I_i2| among the co-simulation's samples decided correctly (the ramp steps 20 nA per sample across 9.6-10.4 uA)
    display: Co-simulation, smallest difference decided correctly
    unit: nA
    spec:
      cosim_min_diff:
        maximum:
          value: any
    pvt_set: short
    tool:
      ngspice:
        template: tb_cosim.sch
        format: ascii
        suffix: .data
        variables: [null, cosim_min_diff, null, null, null, null]
    conditions:
      guard:
        enumerate: [100]

  cosim_tdec:
    description: Worst time over the co-simulation's correctly decided samples from the end of sampling (clk falling) to the comparator's last vdd/2 crossing in the hold (out is low while sampling; longest at the smallest differences)
    display: Co-simulation, decision time
    unit: ns
    spec:
      cosim_tdec:
        maximum:
          value: any
    pvt_set: short
    tool:
      ngspice:
        template: tb_cosim.sch
        format: ascii
        suffix: .data
        variables: [null, null, cosim_tdec, null, null, null]
    conditions:
      guard:
        enumerate: [100]
