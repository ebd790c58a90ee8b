// Six-bit successive-approximation search that trims the IF offset after reset.
module sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       busy,
    output logic       done
);

    logic [2:0] position;  // bit under trial
    logic       settled;   // first cycle of the trial is over

    // Every trial lasts two cycles so that the DAC, core and buffer settle
    // for a whole cycle before the comparator result is taken.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code     <= 6'b100000;
            busy     <= 1'b0;
            done     <= 1'b0;
            position <= 3'd5;
            settled  <= 1'b0;
        end else if (!busy && !done) begin
            busy <= 1'b1;
        end else if (busy && !settled) begin
            settled <= 1'b1;
        end else if (busy) begin
            settled <= 1'b0;
            for (int index = 0; index < 6; index++) begin
                if (index == int'(position))
                    code[index] <= cmp;
                else if (index == int'(position) - 1)
                    code[index] <= 1'b1;
            end
            if (position == 3'd0) begin
                busy <= 1'b0;
                done <= 1'b1;
            end else begin
                position <= position - 3'd1;
            end
        end
    end

endmodule
