library ("ageing_factor") {
    factor ("del_2_3") {
        index_1("0.0100000000, 0.5000000000");
        index_2("0.0010000000, 0.0100000000, 0.1000000000");
        values("1.01, 1.02, 1.03", "1.04, 1.05, 1.06");
    }
    factor ("del_2_3") {
        index_1("0.0100000000, 0.5000000000");
        index_2("0.0010000000, 0.0100000000, 0.1000000000");
        values("1.01, 1.02, 1.03", "1.04, 1.05, 1.06");
    }
}
