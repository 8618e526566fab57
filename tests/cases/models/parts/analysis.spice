.model dummy_d d is=1e-14
.tran 1n 10n
