# A diffusion strip 0.18 um wide at the target, then 0.175 um.
rule:  diff_width
value: 0.175
target:
  - [diff, 0.0, 0.0, 1.0, 0.18]
under:
  - [diff, 0.0, 0.0, 1.0, 0.175]
