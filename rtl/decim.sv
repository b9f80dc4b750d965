// Sinc3 decimator

module decim (
    input  logic        clk20,
    input  logic        rst_n,       // synchronised reset, active low
    input  logic        bit_new,     // high for the tick after bs takes a bit
    input  logic        bs,
    input  logic        rate,        // 0: R = 125, 1: R = 625
    input  logic        range_out,   // gain in force
    output logic [28:0] word,        // two's complement, density = word / R^3
    output logic        word_valid,  // one clk20 tick a word
    output logic        word_range,  // gain that the word was taken at
    output logic        word_ok      // 0 for the 3 words after a reset or a change
);

    localparam int unsigned WIDTH = 29;
    localparam logic [9:0] LAST_FAST = 10'd124;
    localparam logic [9:0] LAST_SLOW = 10'd624;
    localparam logic [1:0] SPAN_WORDS = 2'd3;

    typedef logic [WIDTH-1:0] acc_t;

    // Integrate the +-1 bits, all three stages in one tick
    // Each stage adds the new value of the one before, so the word covers exactly the last
    // 3 R - 2 bits. The sums wrap around; the combs recover the word while |word| < 2^28.
    acc_t sum1, sum2, sum3;
    acc_t sum1_nx, sum2_nx, sum3_nx;
    acc_t step;
    assign step = bs ? acc_t'(1) : '1;
    assign sum1_nx = sum1 + step;
    assign sum2_nx = sum2 + sum1_nx;
    assign sum3_nx = sum3 + sum2_nx;

    // Difference the third sum once every R bits, a tick after the last bit
    acc_t sample, delay1, delay2, delay3;
    acc_t diff1, diff2, diff3;
    assign diff1 = sample - delay1;
    assign diff2 = diff1 - delay2;
    assign diff3 = diff2 - delay3;

    logic [9:0] count;
    logic [9:0] last;
    logic       comb_due;
    logic       rate_held;
    logic       range_held;
    logic [1:0] flagged;
    logic       changed;
    assign last = rate ? LAST_SLOW : LAST_FAST;
    assign changed = (range_out != range_held) || (rate != rate_held);

    always_ff @(posedge clk20 or negedge rst_n) begin
        if (!rst_n) begin
            sum1       <= '0;
            sum2       <= '0;
            sum3       <= '0;
            sample     <= '0;
            delay1     <= '0;
            delay2     <= '0;
            delay3     <= '0;
            count      <= 10'd0;
            comb_due   <= 1'b0;
            rate_held  <= 1'b0;
            range_held <= 1'b0;
            flagged    <= SPAN_WORDS;
            word       <= '0;
            word_valid <= 1'b0;
            word_range <= 1'b0;
            word_ok    <= 1'b0;
        end else begin
            word_valid <= 1'b0;
            comb_due   <= 1'b0;
            rate_held  <= rate;
            range_held <= range_out;

            // Flag the words that a gain or rate change reaches
            if (changed) flagged <= SPAN_WORDS;

            if (bit_new) begin
                sum1 <= sum1_nx;
                sum2 <= sum2_nx;
                sum3 <= sum3_nx;
            end

            // Count R bits a word, restarting the count when the rate changes
            if (rate != rate_held) begin
                count <= 10'd0;
            end else if (bit_new) begin
                if (count >= last) begin
                    count    <= 10'd0;
                    sample   <= sum3_nx;
                    comb_due <= 1'b1;
                end else begin
                    count <= count + 10'd1;
                end
            end

            if (comb_due) begin
                delay1     <= sample;
                delay2     <= diff1;
                delay3     <= diff2;
                word       <= diff3;
                word_valid <= 1'b1;
                word_range <= range_out;
                word_ok    <= (flagged == 2'd0);
                if (flagged != 2'd0 && !changed)
                    flagged <= flagged - 2'd1;
            end
        end
    end

endmodule
