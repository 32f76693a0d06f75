// Filter control logic

module pf_ctrl (
    input  logic       EN,
    input  logic [4:0] CODE,
    output logic [4:0] D,
    output logic [4:0] DB,
    output logic       PD,
    output logic       PDB
);

    // Gate the trim code with the enable
    assign D  = CODE & {5{EN}};
    assign DB = ~D;

    // Drive the clamp switches
    assign PD  = ~EN;
    assign PDB = EN;

endmodule
