module gain_lookup
    import gain_table::UNITS;
(
    input  logic [4:0] band,
    output logic [2:0] units
);

    assign units = UNITS[band];

endmodule
