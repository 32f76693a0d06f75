/* pf_ctrl netlist with a cell the kit lacks */

module pf_ctrl(D, EN, CODE, DB, PD, PDB);
  output [4:0] D;
  wire [4:0] D;
  input EN;
  wire EN;
  input [4:0] CODE;
  wire [4:0] CODE;
  output [4:0] DB;
  wire [4:0] DB;
  output PD;
  wire PD;
  output PDB;
  wire PDB;
  wire _0_;
  sky130_fd_sc_hd__nand2_1 _1_ (
    .A(EN),
    .B(CODE[4]),
    .Y(_0_)
  );
  sky130_fd_sc_hd__inv_1 _2_ (
    .A(_0_),
    .Y(D[4])
  );
  assign DB[4] = _0_;
  sky130_fd_sc_hd__and2_7 _3_ (
    .A(CODE[0]),
    .B(EN),
    .X(D[0])
  );
  sky130_fd_sc_hd__buf_4 _4_ (
    .A(EN),
    .X(PDB)
  );
  sky130_fd_sc_hd__clkinv_4 _5_ (
    .A(EN),
    .Y(PD)
  );
endmodule
