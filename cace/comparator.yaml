# ===========================================================================
# comparator.yaml   CACE datasheet of the column comparator
# ===========================================================================

name:        comparator
description: Column comparator of the 10-bit MRSS ADC, with its bias cell
PDK:         ihp-sg13g2
cace_format: 5.2

# paths
# CACE 2.13.0 captures the DUT from an xschem schematic or, failing that,
# takes the netlist under verilog. Both point at the netlist that
# cace/netlist.py writes from build/spice, so no schematic is needed.
paths:
  root:      ..
  schematic: cace/xschem
  netlist:   cace/netlist
  verilog:   cace/netlist/schematic
  templates: cace/templates
  scripts:   cace/scripts
  runs:      cace/runs

pins:
  INP: {description: pixel voltage 0.3 V to 0.8 V,          type: signal, direction: input}
  INM: {description: ramp voltage 0.3 V to 0.8 V,           type: signal, direction: input}
  OUT: {description: high while INP is above INM,           type: signal, direction: output}
  VBN: {description: tail gate from the bias cell,          type: signal, direction: input}
  VBP: {description: bleed gate from the bias cell,         type: signal, direction: input}
  VBL: {description: mirror cascode gate from the bias cell, type: signal, direction: input}
  VBC: {description: preamplifier cascode gate from the bias cell, type: signal, direction: input}
  VBH: {description: hold gate from the bias cell,          type: signal, direction: input}
  VDD: {description: supply 1.2 V,                          type: power,  direction: inout}
  VSS: {description: ground,                                type: ground, direction: inout}

# locked corners
# CACE runs every combination of its conditions, so each corner is its own
# parameter with one value per condition. The seed only matters with the
# mismatch sections of the MOS library, process tt_mismatch and the like.
default_conditions:
  process: {display: MOS corner,      typical: tt}
  res:     {display: resistor corner, typical: typ}
  temp:    {display: temperature,     typical: 27,  unit: "°C"}
  vdd:     {display: supply,          typical: 1.2, unit: V}
  seed:    {display: mismatch seed,   typical: 1}

parameters:

  # input noise, 1 Hz to 10 MHz
  noise_tt:
    display:    Input noise at tt
    unit:       uV
    tool:
      ngspice: {template: noise.sch, format: ascii, suffix: .data, variables: [vn_030, vn_055, vn_080]}
    conditions:
      process:  {typical: tt}
      res:      {typical: typ}
      temp:     {typical: 27}
      vdd:      {typical: 1.2}
    spec:
      vn_030:   {maximum: {value: 150}}
      vn_055:   {maximum: {value: 150}}
      vn_080:   {maximum: {value: 150}}

  noise_ss_cold:
    display:    Input noise at ss_cold
    unit:       uV
    tool:
      ngspice: {template: noise.sch, format: ascii, suffix: .data, variables: [vn_030, vn_055, vn_080]}
    conditions:
      process:  {typical: ss}
      res:      {typical: wcs}
      temp:     {typical: -40}
      vdd:      {typical: 1.08}
    spec:
      vn_030:   {maximum: {value: 150}}
      vn_055:   {maximum: {value: 150}}
      vn_080:   {maximum: {value: 150}}

  noise_ff_hot:
    display:    Input noise at ff_hot
    unit:       uV
    tool:
      ngspice: {template: noise.sch, format: ascii, suffix: .data, variables: [vn_030, vn_055, vn_080]}
    conditions:
      process:  {typical: ff}
      res:      {typical: bcs}
      temp:     {typical: 85}
      vdd:      {typical: 1.32}
    spec:
      vn_030:   {maximum: {value: 150}}
      vn_055:   {maximum: {value: 150}}
      vn_080:   {maximum: {value: 150}}

  # delay, 250 uV past the trip point after a large opposite input
  delay_tt:
    display:    Delay at tt
    unit:       ns
    tool:
      ngspice: {template: delay.sch, format: ascii, suffix: .data, variables: [tpd_rise_030, tpd_rise_055, tpd_rise_080, tpd_fall_030, tpd_fall_055, tpd_fall_080]}
    conditions:
      process:  {typical: tt}
      res:      {typical: typ}
      temp:     {typical: 27}
      vdd:      {typical: 1.2}
    spec:
      tpd_rise_030: {maximum: {value: 80}}
      tpd_rise_055: {maximum: {value: 80}}
      tpd_rise_080: {maximum: {value: 80}}
      tpd_fall_030: {maximum: {value: 80}}
      tpd_fall_055: {maximum: {value: 80}}
      tpd_fall_080: {maximum: {value: 80}}

  delay_ss_cold:
    display:    Delay at ss_cold
    unit:       ns
    tool:
      ngspice: {template: delay.sch, format: ascii, suffix: .data, variables: [tpd_rise_030, tpd_rise_055, tpd_rise_080, tpd_fall_030, tpd_fall_055, tpd_fall_080]}
    conditions:
      process:  {typical: ss}
      res:      {typical: wcs}
      temp:     {typical: -40}
      vdd:      {typical: 1.08}
    spec:
      tpd_rise_030: {maximum: {value: 80}}
      tpd_rise_055: {maximum: {value: 80}}
      tpd_rise_080: {maximum: {value: 80}}
      tpd_fall_030: {maximum: {value: 80}}
      tpd_fall_055: {maximum: {value: 80}}
      tpd_fall_080: {maximum: {value: 80}}

  delay_ff_hot:
    display:    Delay at ff_hot
    unit:       ns
    tool:
      ngspice: {template: delay.sch, format: ascii, suffix: .data, variables: [tpd_rise_030, tpd_rise_055, tpd_rise_080, tpd_fall_030, tpd_fall_055, tpd_fall_080]}
    conditions:
      process:  {typical: ff}
      res:      {typical: bcs}
      temp:     {typical: 85}
      vdd:      {typical: 1.32}
    spec:
      tpd_rise_030: {maximum: {value: 80}}
      tpd_rise_055: {maximum: {value: 80}}
      tpd_rise_080: {maximum: {value: 80}}
      tpd_fall_030: {maximum: {value: 80}}
      tpd_fall_055: {maximum: {value: 80}}
      tpd_fall_080: {maximum: {value: 80}}

  # systematic offset of the nominal circuit
  offset_tt:
    display:    Systematic offset at tt
    unit:       mV
    tool:
      ngspice: {template: offset.sch, format: ascii, suffix: .data, variables: [vos_030, vos_055, vos_080, hys_030, hys_055, hys_080, vos_spread]}
    conditions:
      process:  {typical: tt}
      res:      {typical: typ}
      temp:     {typical: 27}
      vdd:      {typical: 1.2}
    spec:
      vos_030:  {minimum: {value: -0.5}, maximum: {value: 0.5}}
      vos_055:  {minimum: {value: -0.5}, maximum: {value: 0.5}}
      vos_080:  {minimum: {value: -0.5}, maximum: {value: 0.5}}

  offset_ss_cold:
    display:    Systematic offset at ss_cold
    unit:       mV
    tool:
      ngspice: {template: offset.sch, format: ascii, suffix: .data, variables: [vos_030, vos_055, vos_080, hys_030, hys_055, hys_080, vos_spread]}
    conditions:
      process:  {typical: ss}
      res:      {typical: wcs}
      temp:     {typical: -40}
      vdd:      {typical: 1.08}
    spec:
      vos_030:  {minimum: {value: -0.5}, maximum: {value: 0.5}}
      vos_055:  {minimum: {value: -0.5}, maximum: {value: 0.5}}
      vos_080:  {minimum: {value: -0.5}, maximum: {value: 0.5}}

  offset_ff_hot:
    display:    Systematic offset at ff_hot
    unit:       mV
    tool:
      ngspice: {template: offset.sch, format: ascii, suffix: .data, variables: [vos_030, vos_055, vos_080, hys_030, hys_055, hys_080, vos_spread]}
    conditions:
      process:  {typical: ff}
      res:      {typical: bcs}
      temp:     {typical: 85}
      vdd:      {typical: 1.32}
    spec:
      vos_030:  {minimum: {value: -0.5}, maximum: {value: 0.5}}
      vos_055:  {minimum: {value: -0.5}, maximum: {value: 0.5}}
      vos_080:  {minimum: {value: -0.5}, maximum: {value: 0.5}}

  # offset sigma and hysteresis over seeds 1 to 40
  # The runs of one corner are collated on the seed, and
  # scripts/sigma.py takes the standard deviation of each offset.
  mismatch_tt:
    display:    Offset sigma and hysteresis over 40 seeds at tt
    unit:       mV
    tool:
      ngspice:
        template:         offset.sch
        format:           ascii
        suffix:           .data
        collate:          seed
        variables:        [vos_030, vos_055, vos_080, hys_030, hys_055, hys_080, vos_spread]
        script:           sigma.py
        script_variables: [sigma_030, sigma_055, sigma_080, sigma_spread]
    conditions:
      process:  {typical: tt_mismatch}
      res:      {typical: typ}
      temp:     {typical: 27}
      vdd:      {typical: 1.2}
      seed:     {minimum: 1, maximum: 40, step: linear}
    spec:
      sigma_030: {maximum: {value: 3}}
      sigma_055: {maximum: {value: 3}}
      sigma_080: {maximum: {value: 3}}
      hys_030:   {maximum: {value: 0.25}}
      hys_055:   {maximum: {value: 0.25}}
      hys_080:   {maximum: {value: 0.25}}

  mismatch_ss_cold:
    display:    Offset sigma and hysteresis over 40 seeds at ss_cold
    unit:       mV
    tool:
      ngspice:
        template:         offset.sch
        format:           ascii
        suffix:           .data
        collate:          seed
        variables:        [vos_030, vos_055, vos_080, hys_030, hys_055, hys_080, vos_spread]
        script:           sigma.py
        script_variables: [sigma_030, sigma_055, sigma_080, sigma_spread]
    conditions:
      process:  {typical: ss_mismatch}
      res:      {typical: wcs}
      temp:     {typical: -40}
      vdd:      {typical: 1.08}
      seed:     {minimum: 1, maximum: 40, step: linear}
    spec:
      sigma_030: {maximum: {value: 3}}
      sigma_055: {maximum: {value: 3}}
      sigma_080: {maximum: {value: 3}}
      hys_030:   {maximum: {value: 0.25}}
      hys_055:   {maximum: {value: 0.25}}
      hys_080:   {maximum: {value: 0.25}}

  mismatch_ff_hot:
    display:    Offset sigma and hysteresis over 40 seeds at ff_hot
    unit:       mV
    tool:
      ngspice:
        template:         offset.sch
        format:           ascii
        suffix:           .data
        collate:          seed
        variables:        [vos_030, vos_055, vos_080, hys_030, hys_055, hys_080, vos_spread]
        script:           sigma.py
        script_variables: [sigma_030, sigma_055, sigma_080, sigma_spread]
    conditions:
      process:  {typical: ff_mismatch}
      res:      {typical: bcs}
      temp:     {typical: 85}
      vdd:      {typical: 1.32}
      seed:     {minimum: 1, maximum: 40, step: linear}
    spec:
      sigma_030: {maximum: {value: 3}}
      sigma_055: {maximum: {value: 3}}
      sigma_080: {maximum: {value: 3}}
      hys_030:   {maximum: {value: 0.25}}
      hys_055:   {maximum: {value: 0.25}}
      hys_080:   {maximum: {value: 0.25}}
