# Deliberate test bug for the frame check, applied to a copy of inv_1.
# An npc rectangle is added in the gate-contact row with its left edge at
# x = 0.130 um, 5 nm past the 0.135 um side clearance. It must give side_npc.
# limit_edits puts the edge at exactly 0.135 um.
base: inv_1
expect: side_npc
edits:
  - {op: add_rect, layer: npc, rect: [0.130, 1.70, 0.40, 1.92]}
limit_edits:
  - {op: add_rect, layer: npc, rect: [0.135, 1.70, 0.40, 1.92]}
