# A synthetic cell of the unmet list's tests (tests/test_unmet.py): its committed reports are
# written by ../../write_reports.py with the flow's own report writers.
name: demo
description: "synthetic cell: reports for the unmet list's check, no circuit"
pins:
  vin:   {direction: in,    kind: signal, description: "input"}
  trk:   {direction: in,    kind: clock,  description: "track (high) / hold"}
  vhold: {direction: out,   kind: signal, description: "held output"}
  vdd:   {direction: inout, kind: power,  description: "supply"}
  vss:   {direction: inout, kind: ground, description: "ground"}
nets:
  clock: [trk]
  fixed: [vdd, vss]
  internal: []
  hold: vhold
