// Self-checking bench of the sequencer against a cycle model of the line table.

`timescale 1ns/1ps

module sequencer_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       line = 1'b0;
    logic       addr_long = 1'b0;
    logic [9:0] data = 10'd0;

    logic scan, scan_b, pre, pre_b, cbpre, cbpre_b, reg_switch, reg_switch_b;
    logic byp, byp_b, ref_switch, ref_switch_b, park, park_b, sense, sense_b;
    logic bal, bal_b, prog, prog_b, trim, trim_b;
    logic gm_c, gm_c_b, gm_m, gm_m_b, gm_f, gm_f_b, upper, upper_b;
    logic [9:0] bits, bits_b;

    sequencer dut (.*);

    always #25 clk = ~clk;

    // Reference model. The first line after reset stays at table cycle 11,
    // the first regulate cycle, for FIRST_EXTRA more cycles.
    localparam int FIRST_EXTRA = 60;

    bit model_busy = 1'b0;
    int model_cycle = 0;
    bit model_long = 1'b0;
    int model_code = 0;
    bit model_line_last = 1'b1;
    bit model_first = 1'b1;
    bit model_stretched = 1'b0;
    bit model_upper = 1'b0;
    int lines_short = 0;
    int lines_long = 0;

    typedef struct packed {
        logic       scan, pre, cbpre, reg_switch, byp, ref_switch, park;
        logic       sense, bal, prog, trim, gm_c, gm_m, gm_f, upper;
        logic [9:0] bits;
    } outputs_t;

    // Expected true outputs, walked through the table row by row
    function automatic outputs_t expected_outputs();
        outputs_t want;
        int span, cycle, program_cycle;

        want = '0;
        want.pre = 1;
        want.cbpre = 1;
        want.reg_switch = 1;
        want.ref_switch = 1;
        want.park = 1;
        want.upper = model_upper;

        if (model_busy) begin
            span = model_long ? 310 : 70;
            cycle = model_cycle;
            if (model_stretched && cycle > 11)
                cycle = cycle <= 11 + FIRST_EXTRA ? 11 : cycle - FIRST_EXTRA;

            if (cycle <= 9) want.scan = 1;
            if (cycle >= 19) want.cbpre = 0;
            if (cycle >= 43) begin want.reg_switch = 0; want.ref_switch = 0; end
            if (cycle >= 44) begin want.byp = 1; want.park = 0; end
            if (cycle >= 45) want.sense = 1;
            if (cycle >= 46 && cycle <= 89) begin
                want.bal = 1;
                if (model_code < 256) want.gm_c = 1;
                else if (model_code < 512) begin
                    if (cycle < 70) want.gm_c = 1;
                    else want.gm_m = 1;
                end
                else if (cycle < 70) want.gm_m = 1;
                else want.gm_f = 1;
            end
            if (cycle >= 91) want.pre = 0;
            if (cycle >= 92 && cycle < 92 + span) want.scan = 1;
            if (cycle >= 92 && cycle < 98 + span) begin
                want.prog = 1;
                want.trim = 1;
                program_cycle = (cycle < 92 + span ? cycle : 91 + span) - 92;
                if (cycle < 92 + (model_long ? 40 : 12) && model_code < 128) want.bits = 10'(model_code * 8);
                else if (cycle < 92 + (model_long ? 40 : 12) && model_code < 256) want.bits = 10'(model_code * 4);
                else want.bits = model_code[9:0];
                if (model_code < 256 || program_cycle < 20) want.gm_c = 1;
                else if (model_code < 512 || program_cycle < span - 20) want.gm_m = 1;
                else want.gm_f = 1;
            end
            if (cycle >= 99 + span) want.sense = 0;
            if (cycle >= 100 + span) begin want.park = 1; want.byp = 0; end
        end
        return want;
    endfunction

    function automatic string output_name(int index, bit complement);
        string names [15] = '{"scan", "pre", "cbpre", "reg_switch", "byp", "ref_switch", "park",
                              "sense", "bal", "prog", "trim", "gm_c", "gm_m", "gm_f", "upper"};
        string suffix = complement ? "_b" : "";
        if (index < 15) return {names[index], suffix};
        return $sformatf("bits%s[%0d]", suffix, 24 - index);
    endfunction

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_busy = 1'b0;
            model_line_last = 1'b1;
            model_first = 1'b1;
            model_upper = 1'b0;
        end else begin
            if (model_busy) begin
                model_cycle++;
                if (model_cycle == (model_long ? 310 : 70) + 101 + (model_stretched ? FIRST_EXTRA : 0))
                    model_busy = 1'b0;
            end else if (line && !model_line_last) begin
                model_busy = 1'b1;
                model_cycle = 0;
                model_long = addr_long;
                model_code = data;
                model_upper = data >= 512;
                model_stretched = model_first;
                model_first = 1'b0;
                if (addr_long) lines_long++; else lines_short++;
            end
            model_line_last = line;
        end
    end

    // Compare every output and complement
    int failures = 0;
    int reported = 0;
    int scan_cycles = 0;

    task automatic compare();
        logic [24:0] want, got, got_b;
        int index;

        want = expected_outputs();
        got = {scan, pre, cbpre, reg_switch, byp, ref_switch, park,
               sense, bal, prog, trim, gm_c, gm_m, gm_f, upper, bits};
        got_b = {scan_b, pre_b, cbpre_b, reg_switch_b, byp_b, ref_switch_b, park_b,
                 sense_b, bal_b, prog_b, trim_b, gm_c_b, gm_m_b, gm_f_b, upper_b, bits_b};

        for (index = 0; index < 25; index++) begin
            if (got[24 - index] !== want[24 - index]) begin
                failures++;
                if (reported++ < 20)
                    $display("mismatch: %s is %b, expected %b, at %t (line cycle %0d)",
                             output_name(index, 0), got[24 - index], want[24 - index],
                             $realtime, model_cycle);
            end
            if (got_b[24 - index] !== ~want[24 - index]) begin
                failures++;
                if (reported++ < 20)
                    $display("mismatch: %s is %b, expected %b, at %t (line cycle %0d)",
                             output_name(index, 1), got_b[24 - index], ~want[24 - index],
                             $realtime, model_cycle);
            end
        end
    endtask

    always @(posedge clk) begin
        #5;
        compare();
        if (scan === 1'b1) scan_cycles++;
    end

    // Stimulus, changed on the falling edge
    task automatic idle_cycles(int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic pulse(bit long, int code, int width = 1);
        @(negedge clk);
        line = 1'b1;
        addr_long = long;
        data = code[9:0];
        idle_cycles(width);
        line = 1'b0;
        addr_long = !long;
        data = ~code[9:0];
    endtask

    task automatic line_and_wait(bit long, int code, int extra = 0);
        pulse(long, code);
        idle_cycles((long ? 310 : 70) + 101 + extra);
    endtask

    task automatic reset_mid_cycle(int hold_cycles);
        @(posedge clk);
        #12 rst_n = 1'b0;
        #1 compare();
        idle_cycles(hold_cycles);
        #10 rst_n = 1'b1;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        idle_cycles(3);
        rst_n = 1'b1;
        idle_cycles(4);

        // Single lines over the code range, the first with its long regulate
        line_and_wait(1'b0, 1000, FIRST_EXTRA);
        line_and_wait(1'b1, 10);
        line_and_wait(1'b0, 0);
        line_and_wait(1'b0, 127);
        line_and_wait(1'b0, 128);
        line_and_wait(1'b1, 1023);
        line_and_wait(1'b1, 128);
        line_and_wait(1'b1, 127);
        idle_cycles(3);

        // Back to back, each pulse seen at the first edge that may start a line
        pulse(1'b0, 513);
        idle_cycles(170);
        pulse(1'b1, 1);
        idle_cycles(410);
        pulse(1'b0, 200);
        idle_cycles(170);

        // A pulse one edge early is ignored
        pulse(1'b0, 77);
        idle_cycles(169);
        pulse(1'b1, 900);
        idle_cycles(20);

        // Pulses during a line are ignored
        pulse(1'b1, 700);
        idle_cycles(30);
        pulse(1'b0, 3);
        idle_cycles(100);
        pulse(1'b0, 5, 40);
        idle_cycles(300);

        // A line held high past the end of a line does not start another
        pulse(1'b0, 300, 200);
        idle_cycles(20);
        pulse(1'b0, 64);
        idle_cycles(180);

        // Reset during program, then during the balance of the long first
        // line that follows, with line high
        pulse(1'b1, 1023);
        idle_cycles(150);
        reset_mid_cycle(3);
        idle_cycles(5);
        pulse(1'b0, 129);
        idle_cycles(60 + FIRST_EXTRA);
        line = 1'b1;
        reset_mid_cycle(2);
        idle_cycles(5);
        line = 1'b0;
        idle_cycles(2);
        line_and_wait(1'b0, 127, FIRST_EXTRA);
        idle_cycles(5);

        // Only the first line after reset is stretched, and a reset during
        // its regulate stretches the next one again
        pulse(1'b0, 500);
        idle_cycles(40);
        reset_mid_cycle(2);
        idle_cycles(5);
        line_and_wait(1'b1, 600, FIRST_EXTRA);
        line_and_wait(1'b0, 3);
        idle_cycles(5);

        // Every start the model took, and the scan time that goes with it.
        // The three lines cut by reset had 70, 10 and 10 scan cycles.
        if (lines_short != 13 || lines_long != 8) begin
            failures++;
            $display("line count wrong: %0d short and %0d long", lines_short, lines_long);
        end
        if (scan_cycles != 80 * lines_short + 320 * lines_long - (320 - 70) - 2 * (80 - 10)) begin
            failures++;
            $display("scan high for %0d cycles in all", scan_cycles);
        end

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
