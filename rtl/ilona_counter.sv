// Counts divided oscillator edges over a gate of reference-clock periods.
`timescale 1ns / 1ps

module ilona_counter (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        clk_div,
    input  logic        start,     // synchronous to clk_ref, acts on its rising edge
    input  logic [15:0] n_cycles,  // gate length in clk_ref periods
    output logic [23:0] count,
    output logic        done
);

    // RESET SYNCHRONISERS
    // Reset is asserted at once in both domains and released on each domain's own clock. With
    // clk_div stopped its counter stays in reset, so a stopped oscillator reads 0.
    logic [1:0] div_reset_sync;
    logic [1:0] ref_reset_sync;

    always_ff @(posedge clk_div or negedge rst_n)
        if (!rst_n) div_reset_sync <= 2'b00;
        else        div_reset_sync <= {div_reset_sync[0], 1'b1};

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) ref_reset_sync <= 2'b00;
        else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

    wire div_rst_n = div_reset_sync[1];
    wire ref_rst_n = ref_reset_sync[1];

    // GRAY COUNTER IN CLK_DIV
    logic [23:0] div_binary;
    logic [23:0] div_gray;
    wire  [23:0] div_binary_next = div_binary + 24'd1;

    always_ff @(posedge clk_div or negedge div_rst_n)
        if (!div_rst_n) begin
            div_binary <= '0;
            div_gray   <= '0;
        end else begin
            div_binary <= div_binary_next;
            div_gray   <= div_binary_next ^ (div_binary_next >> 1);
        end

    // CROSSING INTO CLK_REF
    // One bit of div_gray changes per clk_div edge, so a sample taken mid-change is either the
    // old or the new count, never a mixture.
    logic [23:0] gray_meta;
    logic [23:0] gray_sync;

    always_ff @(posedge clk_ref or negedge ref_rst_n)
        if (!ref_rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= div_gray;
            gray_sync <= gray_meta;
        end

    logic [23:0] ref_binary;

    for (genvar bit_index = 0; bit_index < 24; bit_index++) begin : gray_to_binary
        assign ref_binary[bit_index] = ^gray_sync[23:bit_index];
    end

    // GATE
    logic        start_q;
    logic        running;
    logic [15:0] remaining;
    logic [23:0] base;

    wire launch = start && !start_q;

    always_ff @(posedge clk_ref or negedge ref_rst_n)
        if (!ref_rst_n) begin
            start_q   <= 1'b0;
            running   <= 1'b0;
            remaining <= '0;
            base      <= '0;
            count     <= '0;
            done      <= 1'b0;
        end else begin
            start_q <= start;
            if (launch) begin
                base      <= ref_binary;
                remaining <= n_cycles;
                running   <= n_cycles != 16'd0;
                done      <= n_cycles == 16'd0;
                if (n_cycles == 16'd0) count <= '0;
            end else if (running) begin
                if (remaining == 16'd1) begin
                    count   <= ref_binary - base;
                    done    <= 1'b1;
                    running <= 1'b0;
                end
                remaining <= remaining - 16'd1;
            end
        end

endmodule
