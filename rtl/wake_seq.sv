// Precision 100 ps: under ngspice's d_cosim the Icarus shim reports an error whenever the
// analog solver steps back past the Verilog time by more than one tick, and ngspice's
// timestep can reach 20 ps. Every event here is a clock edge, 10 ns apart or more.
`timescale 1ns / 100ps

// Nine edges for the fast-charge window: PD falls at any phase of clk, so the window lasts
// N - 1 periods and part of one, and vcas needs 80 ns to land at ss_cold.
module wake_seq #(
    parameter int N = 9,
    parameter int M = 1024,
    // refresh count, in osc cycles of about 1.5 us at tt (1.3 to 2.4 us over the corners)
    // P: the period stays under 30 ms at ss_hot, where the oscillator is slowest and the
    // decaps' insulation is 1 Gohm, and long enough at ff_hot that the windows' charge
    // averages to about 2.5 uA
    parameter int P = 11264,
    // W: the window's length; W / P sets the windows' share of the PD current
    parameter int W = 6,
    // A: the reference's start-up and vgi's settling before the strong path closes
    parameter int A = 1,
    // C: the strong path opens this many cycles before the replica stops; the W - A - C
    // cycles between cover 2.5 of the time constants of VGT and Cac_in at ss_cold
    parameter int C = 1
) (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    input  logic osc,
    output logic fc,
    output logic init,
    output logic rw,
    output logic rs
);
    localparam int CW = $clog2(N + 1);
    localparam int IW = $clog2(M + 1);
    localparam int PW = $clog2(P);

    // fast-charge window
    logic          done;
    logic [CW-1:0] count;

    always_ff @(posedge clk or negedge rst_n or posedge pd) begin
        if (!rst_n) begin
            count <= '0;
            done  <= 1'b1;
        end else if (pd) begin
            count <= '0;
            done  <= 1'b0;
        end else if (!done) begin
            count <= count + 1'b1;
            if (count == CW'(N - 1)) done <= 1'b1;
        end
    end

    // fc rises as soon as pd falls, with no clock
    assign fc = rst_n & ~pd & ~done;

    // power-up window, high through reset and for M edges after it
    logic [IW-1:0] init_count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            init_count <= '0;
            init       <= 1'b1;
        end else if (init) begin
            init_count <= init_count + 1'b1;
            if (init_count == IW'(M - 1)) init <= 1'b0;
        end
    end

    // refresh count, in the osc domain
    // Cleared whenever the bias runs on its own (pd low, reset or init). The clear is released
    // asynchronously to osc, so the count waits for two edges of its own synchroniser.
    logic          clear;
    logic [1:0]    armed;
    logic [PW-1:0] phase;
    logic [PW-1:0] phase_next;
    logic          rw_q;
    logic          rs_q;

    assign clear = ~rst_n | ~pd | init;
    assign phase_next = (phase == PW'(P - 1)) ? '0 : phase + 1'b1;

    always_ff @(posedge osc or posedge clear) begin
        if (clear) begin
            armed <= '0;
            phase <= '0;
            rw_q  <= 1'b0;
            rs_q  <= 1'b0;
        end else begin
            armed <= {armed[0], 1'b1};
            if (armed[1]) begin
                phase <= phase_next;
                rw_q  <= phase_next >= PW'(P - W);
                rs_q  <= phase_next >= PW'(P - W + A) && phase_next < PW'(P - C);
            end
        end
    end

    // rw and rs fall with pd or reset at once, whatever osc does
    assign rw = rw_q & pd & rst_n;
    assign rs = rs_q & pd & rst_n;
endmodule
