.model dummy_c c cj=1e-3
