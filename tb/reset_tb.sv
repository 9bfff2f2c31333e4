// Reset test of the phase generator: unknown outputs at clock edges from power-up on

`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 12.5;

    logic clk = 1'b0;
    logic rst_n;
    logic slow;
    logic fast;
    logic phi1, phi1_b, phi1e, phi1e_b, phi2, phi2_b, hold;

    integer unknowns = 0;
    integer edges = 0;
    integer planned = 0;

    phase_gen dut (
        .clk, .rst_n, .slow, .fast,
        .phi1, .phi1_b, .phi1e, .phi1e_b, .phi2, .phi2_b, .hold
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit is known, so
    // the parity is taken instead, which is x for any x or z bit.
    task automatic look(input string when);
        if ((^{phi1, phi1_b, phi1e, phi1e_b, phi2, phi2_b, hold}) === 1'bx) begin
            unknowns = unknowns + 1;
            $display("unknown output at %0.3f ns %0s, slow %b fast %b rst_n %b: phi1 %b%b phi1e %b%b phi2 %b%b hold %b",
                     $realtime, when, slow, fast, rst_n, phi1, phi1_b, phi1e, phi1e_b, phi2, phi2_b, hold);
        end
    endtask

    // Outputs are read 1 ps after every clock edge, once the registers have loaded.
    always @(clk) begin
        #0.001;
        edges = edges + 1;
        look(rst_n ? "after release" : "in reset");
    end

    task automatic edges_in(input integer periods, input integer n);
        planned = planned + 2 * periods * n;
        repeat (2 * periods * n) @(clk);
    endtask

    // Reset is asserted and released in mid-period, away from the rising clock edge, and
    // the range changes while it is low. Slow overrides fast, so both high give N = 64.
    task automatic run_range(input logic slow_level, input logic fast_level, input integer periods);
        @(negedge clk);
        #2.0 rst_n = 1'b0;
        #0.001 look("at the reset edge");
        slow = slow_level;
        fast = fast_level;
        edges_in(2, 1);
        @(negedge clk);
        #2.0 rst_n = 1'b1;
        edges_in(periods, slow_level ? 64 : (fast_level ? 8 : 16));
    endtask

    // Power-up: rst_n is low from the start and every register is unknown until it acts.
    initial begin
        rst_n = 1'b0;
        slow = 1'b0;
        fast = 1'b0;
        edges_in(2, 1);
        @(negedge clk);
        #2.0 rst_n = 1'b1;
        edges_in(4, 16);

        run_range(1'b0, 1'b1, 4);
        run_range(1'b1, 1'b0, 4);
        run_range(1'b1, 1'b1, 4);
        run_range(1'b0, 1'b1, 4);
        run_range(1'b0, 1'b0, 4);

        #0.01;
        if (edges < planned) begin
            $display("only %0d of %0d clock edges were read, the rest count as unknown", edges, planned);
            unknowns = unknowns + planned - edges;
        end
        $display("edges = %0d", edges);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
