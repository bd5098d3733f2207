quad headroom of corr_mult from its conversion of one aligned echo pulse
* search 1, the rise of the output common mode, which the supply figure cannot see because the
* quad's vsd grows as the supply falls
vsearch search 0 1
.include headroom.inc
.end
