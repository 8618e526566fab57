* section tt loads a section of another file
.lib tt
.lib "good.lib.spice" tt
.endl tt
