// The sequencer makes the switch phases of one column line from the 20 MHz
// clock. A rising edge of line, seen while idle, latches the code and the
// address length and starts one counter that runs through reset, regulate,
// balance and program, and every phase is a comparison on the next count.
// Each phase leaves a flop in true and complement, so the switches and
// their dummies see glitch-free edges. The code also picks Gm's levels and
// the range of R_ns for the whole line. rst_n returns every phase to idle
// and makes the next line regulate 3 us longer.

`timescale 1ns/1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       line,
    input  logic       addr_long,
    input  logic [9:0] data,

    output logic       scan,
    output logic       scan_b,
    output logic       pre,
    output logic       pre_b,
    output logic       cbpre,
    output logic       cbpre_b,
    output logic       reg_switch,
    output logic       reg_switch_b,
    output logic       byp,
    output logic       byp_b,
    output logic       ref_switch,
    output logic       ref_switch_b,
    output logic       park,
    output logic       park_b,
    output logic       sense,
    output logic       sense_b,
    output logic       bal,
    output logic       bal_b,
    output logic       prog,
    output logic       prog_b,
    output logic       trim,
    output logic       trim_b,
    output logic       gm_c,
    output logic       gm_c_b,
    output logic       gm_m,
    output logic       gm_m_b,
    output logic       gm_f,
    output logic       gm_f_b,
    output logic       upper,
    output logic       upper_b,
    output logic [9:0] bits,
    output logic [9:0] bits_b
);

    localparam int SHORT_PROGRAM = 70;
    localparam int LONG_PROGRAM = 310;
    localparam int PROGRAM_START = 92;

    // Codes below 128 open the program step at eight times their current, and codes
    // from 128 to 255 at four times, because 10 nA alone puts only 3 mV on ns and Gm
    // would take most of a long line to lift the data line from vpre to the pixel's
    // threshold. A short line ends the boost sooner, because it has only 3 us left to
    // settle and the boosted loop would carry a low-mobility pixel well past its code.
    localparam int LONG_BOOST = 40;
    localparam int SHORT_BOOST = 12;

    // The first line after reset holds its count at the first regulate cycle for
    // 60 more cycles (3 us). At power-up Cst2 leaves Mreg's gate at vdda, and Reg
    // brings it down slowly from its 8 uA tail, mostly while rst_n is still low, so
    // this covers the first line only after a reset of 5 us or more. Cb stays on
    // its replica meanwhile, as cbpre is still closed at that cycle.
    localparam int FIRST_EXTRA = 60;
    localparam int STRETCH_AT = 11;

    // Idle phases, in the order of the phase vector below
    localparam logic [13:0] IDLE = 14'b01110110000000;

    logic       active;
    logic [8:0] count;
    logic       line_last;
    logic       long_line;
    logic [9:0] code;
    logic       first_line;
    logic [5:0] stretch_left;

    // First cycle after the program step
    logic [8:0] program_end;

    assign program_end = long_line ? 9'(PROGRAM_START + LONG_PROGRAM)
                                   : 9'(PROGRAM_START + SHORT_PROGRAM);

    // Next count
    logic       start;
    logic       line_done;
    logic       next_active;
    logic       hold;
    logic [8:0] next;

    assign start = !active && line && !line_last;
    assign line_done = count == program_end + 9'd8;
    assign next_active = start || (active && !line_done);
    assign hold = active && count == 9'(STRETCH_AT) && stretch_left != 6'd0;
    assign next = start ? 9'd0 : hold ? count : count + 9'd1;

    // Cycle 0 is decoded before the new code and length reach their flops,
    // which is safe because none of its phases depend on them. line_last
    // resets high, so a line input held high through reset starts nothing.
    // first_line stays set from reset until a line starts, so a line cut by
    // reset is followed by another long regulate.
    // We use selects rather than if statements so that an unknown state
    // shows at the outputs in simulation instead of being hidden.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active <= 1'b0;
            count <= 9'd0;
            line_last <= 1'b1;
            long_line <= 1'b0;
            code <= 10'd0;
            first_line <= 1'b1;
            stretch_left <= 6'd0;
        end else begin
            active <= next_active;
            count <= next;
            line_last <= line;
            long_line <= start ? addr_long : long_line;
            code <= start ? data : code;
            first_line <= first_line && !start;
            stretch_left <= start ? (first_line ? 6'(FIRST_EXTRA) : 6'd0)
                          : hold ? stretch_left - 6'd1 : stretch_left;
        end
    end

    // Phase decode
    logic        code_top;
    logic        code_mid;
    logic        code_low;
    logic        program_window;
    logic        drive_window;
    logic        fine_window;
    logic        slew_window;
    logic        boost_window;
    logic [9:0]  drive_code;
    logic        coarse_balance;
    logic        fine_balance;
    logic [13:0] decoded;
    logic [13:0] phase;

    // Levels by code range: from 512 the settling and fine levels, from 256 the
    // settling level, below 256 the coarse level alone. R_ns is doubled below 512.
    assign code_top = code[9];
    assign code_mid = code[9:8] == 2'b01;
    assign code_low = code < 10'd256;
    assign program_window = next >= 9'(PROGRAM_START) && next < program_end;
    assign drive_window = next >= 9'(PROGRAM_START) && next < program_end + 9'd6;
    assign fine_window = next >= program_end - 9'd20 && next < program_end + 9'd6;
    assign slew_window = next >= 9'(PROGRAM_START) && next < 9'(PROGRAM_START + 20);
    assign boost_window = next >= 9'(PROGRAM_START)
        && next < (long_line ? 9'(PROGRAM_START + LONG_BOOST) : 9'(PROGRAM_START + SHORT_BOOST));
    assign drive_code = !boost_window ? code
                      : code < 10'd128 ? {code[6:0], 3'b000}
                      : code < 10'd256 ? {code[7:0], 2'b00}
                      : code;
    // Balance ends at the level that the program step ends at, because Gm's
    // offset moves with its level and a change between the two reaches the pixel.
    assign coarse_balance = next >= 9'd46 && next <= 9'd69;
    assign fine_balance = next >= 9'd70 && next <= 9'd89;

    always_comb begin
        decoded = {
            next <= 9'd9 || program_window,                             // scan
            next <= 9'd90,                                              // pre
            next <= 9'd18,                                              // cbpre
            next <= 9'd42,                                              // reg_switch
            next >= 9'd44 && next < program_end + 9'd8,                 // byp
            next <= 9'd42,                                              // ref_switch
            next <= 9'd43 || next >= program_end + 9'd8,                // park
            next >= 9'd45 && next < program_end + 9'd7,                 // sense
            coarse_balance || fine_balance,                             // bal
            drive_window,                                               // prog
            drive_window,                                               // trim
            (code_low && (coarse_balance || fine_balance))
                || (code_mid && coarse_balance)
                || (drive_window && (code_low || slew_window)),         // gm_c
            (code_top && coarse_balance) || (code_mid && fine_balance)
                || (drive_window && code_mid && !slew_window)
                || (drive_window && code_top && !slew_window && !fine_window), // gm_m
            (code_top && fine_balance)
                || (drive_window && code_top && fine_window)            // gm_f
        };
        phase = next_active ? decoded : IDLE;
    end

    // Phase flops
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {scan, pre, cbpre, reg_switch, byp, ref_switch, park,
             sense, bal, prog, trim, gm_c, gm_m, gm_f} <= IDLE;
            {scan_b, pre_b, cbpre_b, reg_switch_b, byp_b, ref_switch_b, park_b,
             sense_b, bal_b, prog_b, trim_b, gm_c_b, gm_m_b, gm_f_b} <= ~IDLE;
            upper <= 1'b0;
            upper_b <= 1'b1;
            bits <= 10'd0;
            bits_b <= 10'h3ff;
        end else begin
            {scan, pre, cbpre, reg_switch, byp, ref_switch, park,
             sense, bal, prog, trim, gm_c, gm_m, gm_f} <= phase;
            {scan_b, pre_b, cbpre_b, reg_switch_b, byp_b, ref_switch_b, park_b,
             sense_b, bal_b, prog_b, trim_b, gm_c_b, gm_m_b, gm_f_b} <= ~phase;
            upper <= start ? data[9] : upper;
            upper_b <= start ? !data[9] : upper_b;
            bits <= next_active && drive_window ? drive_code : 10'd0;
            bits_b <= next_active && drive_window ? ~drive_code : 10'h3ff;
        end
    end

endmodule
