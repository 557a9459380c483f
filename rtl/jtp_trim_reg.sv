// The trim register holds the quiescent-current code trim[4:0], the low power
// setting low and the bias enable en. The word {en, low, trim[4:0]} is shifted
// in on sdi at rising sclk, MSB (en) first, while sle is low. A rising sclk with
// sle high copies the shift register to the outputs and leaves it holding that
// word, so sdo reads back all 7 bits that the analog blocks see. rst_n resets
// every flop asynchronously to code 16 in the high setting with en low.
`timescale 1ns/1ps

module jtp_trim_reg (
    input  logic       sclk,
    input  logic       sdi,
    input  logic       sle,
    input  logic       rst_n,
    output logic       sdo,
    output logic [4:0] trim,
    output logic       en,
    output logic       low
);

    // en = 0, low = 0, code 16
    localparam logic [6:0] RESET_WORD = 7'b0_0_10000;

    logic [6:0] shift_word;
    logic [6:0] latched_word;

    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            shift_word   <= RESET_WORD;
            latched_word <= RESET_WORD;
        end else if (sle) begin
            latched_word <= shift_word;
        end else begin
            shift_word <= {shift_word[5:0], sdi};
        end
    end

    assign sdo             = shift_word[6];
    assign {en, low, trim} = latched_word;

endmodule
