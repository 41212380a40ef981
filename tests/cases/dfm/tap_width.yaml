# A tap strip 0.18 um tall at the target, then 0.175 um.
rule:  tap_width
value: 0.175
target:
  - [tap, 0.0, -0.09, 1.0, 0.09]
under:
  - [tap, 0.0, -0.09, 1.0, 0.085]
