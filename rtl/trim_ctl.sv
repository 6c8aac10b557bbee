// Trim search for the on-time capacitor C_LS of the boost converter.
// With trim_en high we count clk edges while ls_mon is high, one converter cycle per req period, and
// binary-search the 6-bit code from the MSB: each req edge closes the count, keeps the bit on trial
// if count <= target (a larger code gives a longer T_ON) and puts the next lower bit on trial.
// After the seventh req edge done rises and code holds the result, while count still closes each cycle.
// With trim_en low, code follows code_in and no clock is needed.

`timescale 1ns / 1ps

module trim_ctl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_en,
    input  logic       req,
    input  logic       ls_mon,
    input  logic [7:0] target,
    input  logic [5:0] code_in,
    output logic [5:0] code,
    output logic [7:0] count,
    output logic       done
);

    // reset synchroniser
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // input synchronisers
    logic [2:0] req_sync;
    logic [1:0] ls_sync;
    logic       req_edge;

    // req_sync resets high: a reset released while req is high must not read as a request edge
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            req_sync <= 3'b111;
            ls_sync  <= 2'b00;
        end else begin
            req_sync <= {req_sync[1:0], req};
            ls_sync  <= {ls_sync[0], ls_mon};
        end
    end

    assign req_edge = req_sync[1] & ~req_sync[2];

    // search state
    logic       started;
    logic [5:0] trial;
    logic [5:0] code_search;
    logic [7:0] counter;
    logic [5:0] code_decided;

    assign code_decided = (counter <= target) ? code_search : (code_search & ~trial);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            started     <= 1'b0;
            done        <= 1'b0;
            trial       <= 6'b100000;
            code_search <= 6'b100000;
            counter     <= 8'd0;
            count       <= 8'd0;
        end else if (!trim_en) begin
            started <= 1'b0;
            done    <= 1'b0;
        end else if (req_edge) begin
            counter <= 8'd0;
            if (!started) begin
                started     <= 1'b1;
                trial       <= 6'b100000;
                code_search <= 6'b100000;
            end else begin
                count <= counter;
                if (!done) begin
                    trial       <= trial >> 1;
                    code_search <= code_decided | (trial >> 1);
                    done        <= trial[0];
                end
            end
        end else if (started && ls_sync[1] && counter != 8'd255) begin
            counter <= counter + 8'd1;
        end
    end

    // Normal mode is a plain mux, so the stored code reaches TRIM with no clock running.
    assign code = trim_en ? code_search : code_in;

endmodule
