module controller #(
    parameter int WAKE_WAIT = 8
) (
    input  logic       clk,
    input  logic       rstn,
    input  logic       pd,
    input  logic       cmp,
    output logic       pda,
    output logic       sample,
    output logic       phi1,
    output logic       phi2,
    output logic       lclk,
    output logic [9:0] d,
    output logic [9:0] dout,
    output logic       drdy
);

    // power-down synchroniser
    // pd sets both stages at once, so pda rises with pd and falls two edges after it
    logic       hold;
    logic [1:0] wake_sync;

    assign hold = pd | ~rstn;

    always_ff @(posedge clk or posedge hold) begin
        if (hold) wake_sync <= 2'b11;
        else      wake_sync <= {wake_sync[0], 1'b0};
    end

    assign pda = wake_sync[1];

    // frame sequence
    logic [3:0] phase;
    logic [3:0] wait_count;
    logic       valid;
    logic [3:0] next_phase;
    logic       advance;

    always_comb begin
        advance    = !pda && wait_count == 4'd0;
        next_phase = advance ? phase + 4'd1 : 4'd15;
    end

    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            phase      <= 4'd15;
            wait_count <= 4'(WAKE_WAIT);
            valid      <= 1'b0;
        end else if (pda) begin
            phase      <= 4'd15;
            wait_count <= 4'(WAKE_WAIT);
            valid      <= 1'b0;
        end else begin
            if (wait_count != 4'd0) wait_count <= wait_count - 4'd1;
            phase <= next_phase;
            if (advance && phase == 4'd15) valid <= 1'b1;
        end
    end

    // switch phases, registered so that they change on the clock edge alone
    logic trial_next;
    logic lclk_enable;

    assign trial_next = next_phase >= 4'd5 && next_phase <= 4'd14;

    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            phi1        <= 1'b1;
            sample      <= 1'b1;
            lclk_enable <= 1'b0;
        end else begin
            phi1        <= !(next_phase >= 4'd4 && next_phase <= 4'd14);
            sample      <= !trial_next;
            lclk_enable <= trial_next;
        end
    end

    // phi2 follows phi1 half a clock later
    always_ff @(negedge clk or negedge rstn) begin
        if (!rstn) phi2 <= 1'b1;
        else       phi2 <= phi1;
    end

    // enable changes just after the rising edge while the inverted clock is already low
    assign lclk = lclk_enable & ~clk;

    // successive approximation register
    // the bit on trial follows from the phase: bit 9 in phase 5 down to bit 0 in phase 14
    logic [9:0] pointer;
    logic [9:0] decided;

    assign pointer = (phase >= 4'd5 && phase <= 4'd14) ? 10'd1 << (4'd14 - phase) : 10'd0;
    assign decided = (d & ~pointer) | (cmp ? pointer : 10'd0);

    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            d       <= 10'd0;
            dout    <= 10'd0;
            drdy    <= 1'b0;
        end else begin
            drdy <= 1'b0;
            if (next_phase == 4'd5) begin
                d <= 10'b10_0000_0000;
            end else if (next_phase >= 4'd6 && next_phase <= 4'd14) begin
                d <= decided | (pointer >> 1);
            end else if (advance && phase == 4'd14) begin
                d    <= 10'd0;
                dout <= decided;
                drdy <= valid;
            end else begin
                d <= 10'd0;
            end
        end
    end

endmodule
