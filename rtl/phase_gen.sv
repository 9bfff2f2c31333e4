// Phase generator of the richold_sampler sample-and-hold. A synchronous counter runs over
// N master periods (8 when fast is high, 64 when slow is high, 16 otherwise), and hold starts
// at count K (3, 32 and 8): phi1 is high on counts 0 to K-2, phi1e on 0 to K-3, phi2 on K to
// N-2 and the ADC strobe hold on K to N-3. Every output and each complement is its own register
// loaded from the next count, so both gates of a transmission gate switch on the same edge.

`timescale 1ns / 1ps

module phase_gen (
    input  logic clk,
    input  logic rst_n,
    input  logic slow,
    input  logic fast,
    output logic phi1,
    output logic phi1_b,
    output logic phi1e,
    output logic phi1e_b,
    output logic phi2,
    output logic phi2_b,
    output logic hold
);

    logic [5:0] count;
    logic [5:0] count_next;
    logic [5:0] last;        // N-1
    logic [5:0] start;       // K
    logic       phi1_next;
    logic       phi1e_next;
    logic       phi2_next;
    logic       hold_next;

    // slow overrides fast; both are static and change only in reset
    assign last  = slow ? 6'd63 : (fast ? 6'd7 : 6'd15);
    assign start = slow ? 6'd32 : (fast ? 6'd3 : 6'd8);

    assign count_next = (count >= last) ? 6'd0 : count + 6'd1;
    assign phi1_next  = count_next <= start - 6'd2;
    assign phi1e_next = count_next <= start - 6'd3;
    assign phi2_next  = (count_next >= start) && (count_next != last);
    assign hold_next  = phi2_next && (count_next != last - 6'd1);

    // reset holds the track state at count 0
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count   <= 6'd0;
            phi1    <= 1'b1;
            phi1_b  <= 1'b0;
            phi1e   <= 1'b1;
            phi1e_b <= 1'b0;
            phi2    <= 1'b0;
            phi2_b  <= 1'b1;
            hold    <= 1'b0;
        end else begin
            count   <= count_next;
            phi1    <= phi1_next;
            phi1_b  <= !phi1_next;
            phi1e   <= phi1e_next;
            phi1e_b <= !phi1e_next;
            phi2    <= phi2_next;
            phi2_b  <= !phi2_next;
            hold    <= hold_next;
        end
    end

endmodule
