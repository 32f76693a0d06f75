// Control logic testbench

`timescale 1ns / 1ps

module pf_ctrl_tb;

    logic       enable;
    logic [4:0] code;

    logic [4:0] rtl_d, rtl_db, gate_d, gate_db;
    logic       rtl_pd, rtl_pdb, gate_pd, gate_pdb;

    int failures = 0;
    int unknowns = 0;

    pf_ctrl rtl (
        .EN(enable), .CODE(code),
        .D(rtl_d), .DB(rtl_db), .PD(rtl_pd), .PDB(rtl_pdb)
    );

    pf_ctrl_gates gates (
        .EN(enable), .CODE(code),
        .D(gate_d), .DB(gate_db), .PD(gate_pd), .PDB(gate_pdb)
    );

    // Outputs in the order D, DB, PD, PDB
    function automatic logic [11:0] reference(logic en, logic [4:0] value);
        logic [4:0] gated;
        gated = en ? value : 5'b00000;
        return {gated, ~gated, ~en, en};
    endfunction

    // Count the bits that differ, unknown bits included
    function automatic int mismatches(logic [11:0] seen, logic [11:0] expected);
        int count = 0;
        for (int bit_index = 0; bit_index < 12; bit_index++)
            if (seen[bit_index] !== expected[bit_index])
                count++;
        return count;
    endfunction

    function automatic int unknown_bits(logic [11:0] seen);
        int count = 0;
        for (int bit_index = 0; bit_index < 12; bit_index++)
            if (seen[bit_index] !== 1'b0 && seen[bit_index] !== 1'b1)
                count++;
        return count;
    endfunction

    task automatic check_vector();
        logic [11:0] expected, rtl_out, gate_out;
        int rtl_bad, gate_bad;
        expected = reference(enable, code);
        rtl_out  = {rtl_d, rtl_db, rtl_pd, rtl_pdb};
        gate_out = {gate_d, gate_db, gate_pd, gate_pdb};
        rtl_bad  = mismatches(rtl_out, expected);
        gate_bad = mismatches(gate_out, expected);
        if (rtl_bad + gate_bad > 0)
            $display("pf_ctrl_tb: EN=%b CODE=%b expected %b, rtl %b, gates %b",
                     enable, code, expected, rtl_out, gate_out);
        failures += rtl_bad + gate_bad;
    endtask

    task automatic count_unknowns();
        int found;
        found = unknown_bits({rtl_d, rtl_db, rtl_pd, rtl_pdb})
              + unknown_bits({gate_d, gate_db, gate_pd, gate_pdb});
        if (found > 0)
            $display("pf_ctrl_tb: EN=%b CODE=%b leaves %0d outputs unknown", enable, code, found);
        unknowns += found;
    endtask

    initial begin
        // Hold EN low while CODE is still unknown
        enable = 1'b0;
        code = 5'bxxxxx;
        #10 count_unknowns();

        // Step every known code with EN low
        for (int value = 0; value < 32; value++) begin
            code = value[4:0];
            #10 count_unknowns();
        end
        $display("pf_ctrl_tb: reset test done with %0d unknown outputs", unknowns);

        // Compare both views on every input combination
        for (int value = 0; value < 64; value++) begin
            {enable, code} = value[5:0];
            #10 check_vector();
        end
        $display("pf_ctrl_tb: 64 combinations compared with %0d failing outputs", failures);

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
