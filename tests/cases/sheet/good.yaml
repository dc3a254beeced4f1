# Rising trip alone, as the writer writes it
name: diode_comparator
description: "Diode-switch comparator with its CTAT bias and gate driver"
PDK: ihp-sg13g2
cace_format: 5.2

paths:
  root: ../../..
  schematic: designs/diode_comparator/xschem
  layout: build/gds
  netlist: build/netlist
  templates: designs/diode_comparator/cace/templates
  scripts: designs/diode_comparator/cace/scripts
  runs: build/sheet/cace

pins:
  VRECT:
    direction: inout

default_conditions:
  corner:
    description: "corner"
    enumerate: [tt]
  models:
    enumerate: [nominal]
  seed:
    enumerate: [1]

parameters:
  trip_rise:
    description: "VSW - VRECT at which GATE falls"
    unit: mV
    spec:
      trip_rise:
        minimum:
          value: 5
        maximum:
          value: 50
    tool:
      ngspice:
        template: trip.sch
        suffix: _trip_rise.data
        variables: [trip_rise]
    conditions:
      corner:
        enumerate: [tt]
      models:
        enumerate: [nominal]
      seed:
        enumerate: [1]
