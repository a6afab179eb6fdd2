// Reset test of the sequencer, counting outputs that are unknown after reset.

`timescale 1ns/1ps

module sequencer_reset_tb;

    logic       clk;
    logic       rst_n;
    logic       line;
    logic       addr_long;
    logic [9:0] data;

    logic scan, scan_b, pre, pre_b, cbpre, cbpre_b, reg_switch, reg_switch_b;
    logic byp, byp_b, ref_switch, ref_switch_b, park, park_b, sense, sense_b;
    logic bal, bal_b, prog, prog_b, trim, trim_b;
    logic gm_c, gm_c_b, gm_m, gm_m_b, gm_f, gm_f_b, upper, upper_b;
    logic [9:0] bits, bits_b;

    sequencer dut (.*);

    int unknown_outputs = 0;

    task automatic sample();
        logic [49:0] outputs;

        outputs = {scan, scan_b, pre, pre_b, cbpre, cbpre_b, reg_switch, reg_switch_b,
                   byp, byp_b, ref_switch, ref_switch_b, park, park_b, sense, sense_b,
                   bal, bal_b, prog, prog_b, trim, trim_b,
                   gm_c, gm_c_b, gm_m, gm_m_b, gm_f, gm_f_b, upper, upper_b, bits, bits_b};
        for (int index = 0; index < 50; index++)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz) unknown_outputs++;
    endtask

    bit clock_on = 1'b0;

    always begin
        wait (clock_on);
        #25 clk = 1'b1;
        #25 clk = 1'b0;
    end

    task automatic cycles(int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic drive_inputs(bit line_value);
        line = line_value;
        addr_long = 1'b0;
        data = 10'd700;
    endtask

    task automatic float_inputs();
        line = 1'bx;
        addr_long = 1'bx;
        data = 'x;
    endtask

    initial begin
        // Reset from time 0 with every other input unknown
        rst_n = 1'b0;
        #1 sample();
        #30 sample();

        // Clock running, inputs still unknown
        #20 clk = 1'b0;
        clock_on = 1'b1;
        repeat (4) begin
            cycles(1);
            sample();
        end

        // Inputs driven, then released from reset between edges. The line
        // input is high at release, which must not start a line.
        drive_inputs(1'b1);
        cycles(2);
        sample();
        #10 rst_n = 1'b1;
        #1 sample();
        repeat (2) begin
            cycles(1);
            sample();
        end
        drive_inputs(1'b0);
        cycles(1);
        sample();

        // One line, sampled in each step and after
        drive_inputs(1'b1);
        cycles(1);
        drive_inputs(1'b0);
        for (int step = 0; step < 6; step++) begin
            cycles(step == 0 ? 5 : 36);
            sample();
        end

        // Reset in mid line, inputs unknown while it is held
        drive_inputs(1'b1);
        cycles(1);
        drive_inputs(1'b0);
        cycles(100);
        #5 rst_n = 1'b0;
        #1 sample();
        float_inputs();
        cycles(3);
        sample();
        drive_inputs(1'b0);
        cycles(1);
        #10 rst_n = 1'b1;
        #1 sample();
        cycles(2);
        sample();

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
