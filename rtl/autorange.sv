// Automatic range selection

module autorange (
    input  logic       clk20,
    input  logic       rst_n,       // synchronised reset, active low
    input  logic       bit_new,     // high for the tick after bs takes a bit
    input  logic       bs,
    input  logic       auto_range,  // 1: choose the gain here; 0: follow range_in
    input  logic [1:0] dwell,       // quiet frames before a rise, less one
    input  logic       range_in,
    output logic       gain_next    // 1 asks for gain four at the next tick 1
);

    localparam int unsigned WINDOW = 64;
    // |w| >= 56 with w = 2 ones - 64
    localparam logic [6:0] DROP_HIGH = 7'd60;
    localparam logic [6:0] DROP_LOW = 7'd4;
    // |w| <= 9, so |w| <= 8 since w is even
    localparam logic [6:0] QUIET_LOW = 7'd28;
    localparam logic [6:0] QUIET_HIGH = 7'd36;

    logic four;
    assign gain_next = auto_range ? four : range_in;

    // Keep the last 64 bits and their count of ones
    // The window starts as alternating bits, so its sum starts at zero.
    logic [WINDOW-1:0] history;
    logic [6:0]        ones;
    logic [6:0]        ones_nx;
    assign ones_nx = ones + 7'(bs) - 7'(history[WINDOW-1]);

    always_ff @(posedge clk20 or negedge rst_n) begin
        if (!rst_n) begin
            history <= {(WINDOW / 2){2'b10}};
            ones    <= 7'(WINDOW / 2);
        end else if (bit_new) begin
            history <= {history[WINDOW-2:0], bs};
            ones    <= ones_nx;
        end
    end

    // Count fixed frames of 64 bits, restarted at every gain change
    logic [5:0] place;
    logic [6:0] frame_ones;
    logic [6:0] frame_ones_nx;
    logic [1:0] agreed;
    logic       drop;
    logic       quiet;
    assign frame_ones_nx = frame_ones + 7'(bs);
    assign drop = (ones_nx >= DROP_HIGH) || (ones_nx <= DROP_LOW);
    assign quiet = (frame_ones_nx >= QUIET_LOW) && (frame_ones_nx <= QUIET_HIGH);

    always_ff @(posedge clk20 or negedge rst_n) begin
        if (!rst_n) begin
            four       <= 1'b0;
            place      <= 6'd0;
            frame_ones <= 7'd0;
            agreed     <= 2'd0;
        end else if (!auto_range) begin
            // Hold the pin's gain, so turning auto on keeps the gain in force
            four       <= range_in;
            place      <= 6'd0;
            frame_ones <= 7'd0;
            agreed     <= 2'd0;
        end else if (bit_new) begin
            place      <= place + 6'd1;
            frame_ones <= frame_ones_nx;
            if (four) begin
                // Drop on the sliding sum, bit by bit
                place      <= 6'd0;
                frame_ones <= 7'd0;
                if (drop) four <= 1'b0;
            end else if (place == 6'(WINDOW - 1)) begin
                // Rise after dwell + 1 quiet frames in a row
                place      <= 6'd0;
                frame_ones <= 7'd0;
                if (!quiet) begin
                    agreed <= 2'd0;
                end else if (agreed == dwell) begin
                    agreed <= 2'd0;
                    four   <= 1'b1;
                end else begin
                    agreed <= agreed + 2'd1;
                end
            end
        end
    end

endmodule
