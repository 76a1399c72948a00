`timescale 1ns / 1ps

module dsm_ctrl #(
    parameter int N_RST = 32,
    parameter int N_READY = 32
) (
    input  logic clk,
    input  logic en,
    input  logic bias_ok,
    input  logic v,
    output logic dout,
    output logic ready,
    output logic int_rst
);

    localparam int N_MAX = (N_RST > N_READY) ? N_RST : N_READY;
    localparam int COUNT_BITS = $clog2(N_MAX + 1);

    logic rst_n;
    logic [1:0] sync;
    logic rst_sync_n;
    logic [COUNT_BITS-1:0] count;
    logic [7:0] signature;

    assign rst_n = en & bias_ok;

    // power-up signature
    // With en and bias_ok high from power-up, rst_n never falls and every register starts at random.
    // Until the signature holds its pattern, each clk rise restarts the synchroniser, whose low output
    // then resets the rest, so that state is cleared without a reset edge (missed once in 256 at random).
    // Each bit is a different function of en and bias_ok, all fixed while rst_n is high, because
    // synthesis merged the flops of a constant pattern into two.
    localparam logic [7:0] SIGNATURE = 8'b0101_0101;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            signature <= ~SIGNATURE;
        else
            signature <= {~(en | bias_ok), en | bias_ok, ~rst_n, rst_n, ~bias_ok, bias_ok, ~en, en};
    end

    // reset synchroniser: asserts at once, releases on the second clk rise
    // The match is tested for true, so an unknown signature in simulation restarts it as a wrong one does.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            sync <= 2'b00;
        else if (signature == SIGNATURE)
            sync <= {sync[0], 1'b1};
        else
            sync <= 2'b01;
    end

    assign rst_sync_n = sync[1];

    // bitstream register
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n)
            dout <= 1'b0;
        else
            dout <= v;
    end

    // integrator reset, then ready
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            count <= '0;
            int_rst <= 1'b1;
            ready <= 1'b0;
        end else if (int_rst) begin
            if (count == COUNT_BITS'(N_RST - 1)) begin
                count <= '0;
                int_rst <= 1'b0;
            end else begin
                count <= count + 1'b1;
            end
        end else if (!ready) begin
            if (count == COUNT_BITS'(N_READY - 1)) begin
                count <= '0;
                ready <= 1'b1;
            end else begin
                count <= count + 1'b1;
            end
        end
    end

endmodule
