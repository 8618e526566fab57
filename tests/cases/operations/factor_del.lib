library ("ageing_factor") {
    factor ("del_2_3") {
        index_1("0.0100000000, 0.5000000000");
        index_2("0.0010000000, 0.0100000000, 0.1000000000");
        values("1.0100000000, 1.0200000000, 1.0300000000", \
            "1.0400000000, -0.5000000000, 1.0600000000");
    }
}
