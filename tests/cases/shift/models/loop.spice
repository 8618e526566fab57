* includes itself
.include loop.spice
