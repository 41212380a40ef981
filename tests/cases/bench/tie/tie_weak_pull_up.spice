* tie_weak_pull_up.spice  tie whose HI pull-up is ten times too weak
* HI is pulled to VPWR through 1M and LO to VGND through 100k. Each output
* carries 1.25 fF of its own, so with the bench's 8.75 fF load HI has a
* time constant of 10 ns.
.subckt tie HI LO VGND VPWR
RHI VPWR HI   1meg
RLO LO   VGND 100k
CHI HI   VGND 1.25f
CLO LO   VGND 1.25f
.ends tie
