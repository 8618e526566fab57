* devices, with a card from a folder above and one from a folder below
.include ../shared/card.spice
.include deeper/bins.spice
.model dummy_d d is=1e-14
