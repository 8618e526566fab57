* section tt includes a file that ends the deck
.lib tt
.include parts/end.spice
.endl tt
