// wake_seq: wake-up sequencer of the Listral bias.
// fc (fast charge of vcas) rises at once when pd falls, with no clock, and falls on
// the N-th rising clk edge after that. pd high holds fc low and arms the sequencer.
// rst_n low holds fc low and disarms it: after reset, fc only follows a fall of pd.
// N = 8 at the 100 MHz bench clock gives an 80 ns window.
// Precision 100 ps: under ngspice's d_cosim the Icarus shim reports an error whenever the
// analog solver steps back past the Verilog time by more than one tick; ngspice's timestep
// here is up to 20 ps, so a 1 ps tick made such back-steps errors (wake at ff_hot). The
// sequencer's events are clock edges 10 ns apart, so 100 ps resolves them.
`timescale 1ns / 100ps

module wake_seq #(
    parameter int N = 8
) (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    output logic fc
);
    localparam int CW = $clog2(N + 1);

    logic          done;  // no fc window pending (set by reset, cleared by pd)
    logic [CW-1:0] count; // rising clk edges since pd fell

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

    // Combinational from pd: fc rises as soon as pd falls.
    assign fc = rst_n & ~pd & ~done;
endmodule
