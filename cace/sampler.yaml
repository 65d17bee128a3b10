name: sampler
description: Differential bootstrapped track-and-hold, one slice of the pantile receiver ADC
PDK: sky130A

cace_format: 5.2

paths:
  root: ..
  schematic: xschem
  netlist: build/cace/netlist
  templates: build/cace/templates
  scripts: cace/scripts
  documentation: build/datasheet
  runs: build/cace/runs

pins:
  VDD:
    description: Supply, 1.8 V nominal
    type: power
    direction: inout
  VSS:
    description: Ground and substrate
    type: ground
    direction: inout
  INP:
    description: Positive input, 0.9 V common mode
    type: signal
    direction: input
  INN:
    description: Negative input, 0.9 V common mode
    type: signal
    direction: input
  TRACK:
    description: Tracks while high, holds when low
    type: signal
    direction: input
  OUTP:
    description: Top plate of the positive hold capacitor
    type: signal
    direction: output
  OUTN:
    description: Top plate of the negative hold capacitor
    type: signal
    direction: output

# supply, temperature and models of each corner come from
# build/cace/corners, which cace/prepare.py writes from the limits file;
# figures and limits are in base units, because CACE scales a limit by the
# prefix of its unit but draws it on the plots as written
default_conditions:
  corner:
    description: Corner of signoff/sampler.limits.toml
    display: Corner
    typical: tt

parameters:
  track:
    display: Tracking bandwidth
    description: Differential -3 dB bandwidth from 10 mVpp tones at 0.8 to 2 GHz, fitted by bench/track_fit.tcl
    spec:
      bw:
        display: Bandwidth
        description: Tracking bandwidth, differential, -3 dB
        unit: Hz
        minimum:
          value: 1e9
      gain0:
        display: Low-frequency gain
        description: Intercept of the fit
        unit: V/V
        typical:
          value: any
    tool:
      ngspice:
        template: track.sch
        format: ascii
        suffix: .data
        variables: [bw, gain0]
        spiceinit_path: cace/spiceinit
    plot:
      bandwidth_vs_corner:
        type: xyplot
        xaxis: corner
        yaxis: bw
        limits: true
    conditions:
      corner:
        enumerate: [tt, ss_cold, ss_hot, ff_cold, ff_hot]

  offset:
    display: Offset
    description: Hold-mode differential offset, 40 mismatch samples at tt with seeds 1 to 40
    spec:
      vos_sigma:
        display: Offset sigma
        description: Sample standard deviation of the 40 offsets
        unit: V
        maximum:
          value: 3e-3
    tool:
      ngspice:
        template: offset.sch
        collate: iterations
        format: ascii
        suffix: .data
        variables: [vos]
        script: sigma.py
        script_variables: [vos_sigma]
        spiceinit_path: cace/spiceinit
    plot:
      offset_samples:
        type: histogram
        xaxis: vos
    variables:
      vos:
        display: Offset
        unit: V
    conditions:
      corner:
        typical: tt
      iterations:
        description: Mismatch sample and its seed
        display: Sample
        minimum: 1
        maximum: 40
        step: linear
        stepsize: 1

  thd:
    display: Harmonic distortion and supply current
    description: Coherent 128-point record, 0.8 Vpp differential at 63/128 of fs, folded by bench/thd.tcl
    spec:
      thd:
        display: THD
        description: Harmonics 2 to 9 against the fundamental
        unit: dBc
        maximum:
          value: -55.0
      idd:
        display: Supply current
        description: Average current from VDD at 60 MS/s, a stretch row that gates nothing
        unit: A
        maximum:
          value: 15e-6
          fail: false
    tool:
      ngspice:
        template: thd.sch
        format: ascii
        suffix: .data
        variables: [thd, idd]
        spiceinit_path: cace/spiceinit
    plot:
      thd_vs_corner:
        type: xyplot
        xaxis: corner
        yaxis: thd
        limits: true
      supply_current_vs_corner:
        type: xyplot
        xaxis: corner
        yaxis: idd
        limits: true
    conditions:
      corner:
        enumerate: [tt, ss_cold, ss_hot, ff_cold, ff_hot]

  droop:
    display: Droop, step memory and switched droop
    description: Reads 0.5 ns and 8.5 ns after each hold edge, at +0.4 V and -0.4 V DC and under the fs/2 square wave
    spec:
      droop:
        display: Droop
        description: Change of the held differential voltage over 8 ns
        unit: V
        maximum:
          value: 1e-3
      step_memory:
        display: Step memory
        description: Held value after a full-scale step against the held DC value, both signs
        unit: V
        maximum:
          value: 1e-3
      droop_switched:
        display: Switched droop
        description: Droop with the input switched to the opposite full scale in hold, both directions
        unit: V
        maximum:
          value: 1e-3
    tool:
      ngspice:
        template: droop.sch
        format: ascii
        suffix: .data
        variables: [droop, step_memory, droop_switched]
        spiceinit_path: cace/spiceinit
    plot:
      droop_vs_corner:
        type: xyplot
        xaxis: corner
        yaxis: droop
        limits: true
    conditions:
      corner:
        enumerate: [tt, ss_cold, ss_hot, ff_cold, ff_hot]

  stress:
    display: Device stress
    description: Every pair of terminals of every MOSFET from the operating point through four inputs, by bench/stress.tcl
    spec:
      stress:
        display: Largest voltage
        description: Largest voltage between any two terminals of any MOSFET
        unit: V
        maximum:
          value: 1.95
      body_forward:
        display: Nfet body lead
        description: Largest excess of any nfet body over its source or drain
        unit: V
        maximum:
          value: 0.3
      body_forward_p:
        display: Pfet junction lead
        description: Largest excess of any pfet source or drain over its body
        unit: V
        maximum:
          value: 0.1
    tool:
      ngspice:
        template: stress.sch
        format: ascii
        suffix: .data
        variables: [stress, body_forward, body_forward_p]
        spiceinit_path: cace/spiceinit
    conditions:
      corner:
        enumerate: [tt, ss_cold, ss_hot, ff_cold, ff_hot]

  area:
    display: Area
    description: Layout bounding box; one half of the track-and-hold is drawn, the whole block is not
    status: skip
    spec:
      area:
        display: Area
        description: Layout bounding box
        unit: µm²
        maximum:
          value: 2000
    tool:
      magic_area
