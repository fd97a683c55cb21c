name: xcheck_cell
description: synthetic cell of the cross-check tests (pure Python measure, no ngspice)
pins:
  a: {direction: in, kind: signal}
  y: {direction: out, kind: signal}
  vp: {direction: inout, kind: power}
  vn: {direction: inout, kind: ground}
nets:
  hold: y
