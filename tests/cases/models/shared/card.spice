.model dummy_r r rsh=100
