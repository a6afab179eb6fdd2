// Co-simulation top of the sequencer for ngspice's d_cosim, with its own clock.

`timescale 1ns/1ps

module sequencer_cosim (
    input  logic       rst_n,
    input  logic       line,
    input  logic       addr_long,
    input  logic [9:0] data,

    output logic       scan,
    output logic       pre_b,
    output logic       cbpre_b,
    output logic       reg_switch_b,
    output logic       byp,
    output logic       ref_switch_b,
    output logic       park_b,
    output logic       sense,
    output logic       bal,
    output logic       prog,
    output logic       trim,
    output logic       gm_c,
    output logic       gm_m,
    output logic       gm_f,
    output logic       upper,
    output logic [9:0] bits
);

    // The 20 MHz clock is made here, rising on every multiple of 50 ns, so
    // that no clock edge crosses into the analog solver. d_cosim cuts an
    // analog time step only when an output below changes.
    logic clk = 1'b1;

    always #25 clk = ~clk;

    // The co-simulation sets rst_n before any process waits on it, so a
    // reset held from time 0 makes no edge and the flops would stay unknown
    // until the first clock. We hold the core's reset high for 1 ps and then
    // pass rst_n through, which turns a low level at time 0 into an edge.
    logic settling = 1'b1;
    logic core_rst_n;

    initial #0.001 settling = 1'b0;

    assign core_rst_n = rst_n || settling;

    // d_cosim holds every output low until Icarus runs, and the operating
    // point is solved in that state. We therefore pass out only the member of
    // each pair that is low at idle, and the bench makes its partner with an
    // inverter, so the analog side starts in the idle state.
    logic       scan_b;
    logic       pre;
    logic       cbpre;
    logic       reg_switch;
    logic       byp_b;
    logic       ref_switch;
    logic       park;
    logic       sense_b;
    logic       bal_b;
    logic       prog_b;
    logic       trim_b;
    logic       gm_c_b;
    logic       gm_m_b;
    logic       gm_f_b;
    logic       upper_b;
    logic [9:0] bits_b;

    sequencer core (.*, .rst_n(core_rst_n));

endmodule
