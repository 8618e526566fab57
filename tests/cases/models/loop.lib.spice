* section tt includes a file that includes itself
.lib tt
.include parts/loop.spice
.endl tt
