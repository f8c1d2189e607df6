// Precision 100 ps: under ngspice's d_cosim the Icarus shim reports an error whenever the
// analog solver steps back past the Verilog time by more than one tick, and ngspice's
// timestep can reach 20 ps. Every event here is a clock edge, 10 ns apart.
`timescale 1ns / 100ps

// Nine edges for the fast-charge window: PD falls at any phase of clk, so the window lasts
// N - 1 periods and part of one, and vcas needs 80 ns to land at ss_cold.
module wake_seq #(
    parameter int N = 9,
    parameter int M = 1024
) (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    output logic fc,
    output logic init
);
    localparam int CW = $clog2(N + 1);
    localparam int IW = $clog2(M + 1);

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
endmodule
