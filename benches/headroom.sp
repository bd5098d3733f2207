supply headroom of corr_mult from its conversion of one aligned echo pulse
* search 0, the supply drop
vsearch search 0 0
.include headroom.inc
.end
