`timescale 1ns / 1ps

module dsm_ctrl_model #(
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

    localparam int RELEASE = 2;
    localparam int AGE_LAST = RELEASE + N_RST + N_READY;

    // clk rises since en and bias_ok were last both high
    int age = 0;
    logic bit_out = 1'b0;

    always @(en or bias_ok)
        if (!(en === 1'b1 && bias_ok === 1'b1)) begin
            age <= 0;
            bit_out <= 1'b0;
        end

    always @(posedge clk)
        if (en === 1'b1 && bias_ok === 1'b1) begin
            bit_out <= (age >= RELEASE) ? v : 1'b0;
            if (age < AGE_LAST)
                age <= age + 1;
        end

    assign dout = bit_out;
    assign int_rst = (age < RELEASE + N_RST);
    assign ready = (age >= AGE_LAST);

endmodule

module dsm_ctrl_tb;

    localparam real PERIOD = 195.3125;
    localparam int RANDOM_CYCLES = 20000;

    int failures = 0;
    int case_failures[3] = '{0, 0, 0};
    string case_names[3] = '{"main", "power-up enabled", "power-up disabled"};
    int seed = 20261224;

    task automatic compare(input int index, input logic [2:0] got, input logic [2:0] want);
        if (got !== want) begin
            failures++;
            case_failures[index]++;
            if (case_failures[index] <= 5)
                $display("# %s at %0.1f ns: dout ready int_rst = %b, model %b", case_names[index], $realtime,
                         got, want);
        end
    endtask

    // main: directed cases, then random en, bias_ok and v
    logic clk = 0, en, bias_ok, v = 0;
    logic dout, ready, int_rst, model_dout, model_ready, model_int_rst;

    dsm_ctrl dut (.clk, .en, .bias_ok, .v, .dout, .ready, .int_rst);
    dsm_ctrl_model model (.clk, .en, .bias_ok, .v, .dout(model_dout), .ready(model_ready),
                          .int_rst(model_int_rst));

    int ready_count = 0, reset_count = 0;

    always @(posedge model_ready) ready_count++;
    always @(posedge model_int_rst) reset_count++;

    task automatic check_main;
        compare(0, {dout, ready, int_rst}, {model_dout, model_ready, model_int_rst});
    endtask

    // one clk period: inputs change in the low half, outputs checked before and after the rise
    task automatic cycle(input logic en_next, input logic bias_next, input logic v_next);
        #(PERIOD / 4) en = en_next;
        bias_ok = bias_next;
        v = v_next;
        #(PERIOD / 8) check_main;
        #(PERIOD / 8) clk = 1;
        #(PERIOD / 4) check_main;
        #(PERIOD / 4) clk = 0;
    endtask

    task automatic run(input int cycles);
        repeat (cycles) cycle(1, 1, $random(seed));
    endtask

    // a period with clk held, inputs changing in its middle
    task automatic hold(input logic en_next, input logic bias_next);
        #(PERIOD / 2) en = en_next;
        bias_ok = bias_next;
        #(PERIOD / 2) check_main;
    endtask

    // en low for 20 ns inside the low half of clk
    task automatic glitch;
        #(PERIOD / 8) en = 0;
        #20 check_main;
        en = 1;
        #(PERIOD / 4 - 20) check_main;
        #(PERIOD / 8) clk = 1;
        #(PERIOD / 4) check_main;
        #(PERIOD / 4) clk = 0;
    endtask

    // power-up enabled: en and bias_ok high from time zero, no falling edge ever
    logic clk_on = 0;
    logic dout_on, ready_on, int_rst_on, model_dout_on, model_ready_on, model_int_rst_on;
    logic v_on = 0;
    bit clocked_on = 0;

    dsm_ctrl dut_on (.clk(clk_on), .en(1'b1), .bias_ok(1'b1), .v(v_on), .dout(dout_on), .ready(ready_on),
                     .int_rst(int_rst_on));
    dsm_ctrl_model model_on (.clk(clk_on), .en(1'b1), .bias_ok(1'b1), .v(v_on), .dout(model_dout_on),
                             .ready(model_ready_on), .int_rst(model_int_rst_on));

    // power-up disabled: en low, bias_ok high, clk never runs
    logic en_off;
    logic dout_off, ready_off, int_rst_off, model_dout_off, model_ready_off, model_int_rst_off;

    dsm_ctrl dut_off (.clk(1'b0), .en(en_off), .bias_ok(1'b1), .v(1'b1), .dout(dout_off), .ready(ready_off),
                      .int_rst(int_rst_off));
    dsm_ctrl_model model_off (.clk(1'b0), .en(en_off), .bias_ok(1'b1), .v(1'b1), .dout(model_dout_off),
                              .ready(model_ready_off), .int_rst(model_int_rst_off));

    // the pins are unknown until the supply is up, then settle at 1 ns
    initial begin
        en = 1'bx;
        bias_ok = 1'bx;
        en_off = 1'bx;
        #1 en = 0;
        bias_ok = 0;
        en_off = 0;
    end

    initial forever begin
        #(PERIOD / 2) clk_on = 1;
        clocked_on = 1;
        #(PERIOD / 4) v_on = $random(seed);
        #(PERIOD / 4) clk_on = 0;
    end

    // the enabled copy is judged from its first clk rise: before any edge its registers hold whatever
    // they powered up with
    initial begin
        #(PERIOD / 16);
        forever begin
            if (clocked_on)
                compare(1, {dout_on, ready_on, int_rst_on},
                        {model_dout_on, model_ready_on, model_int_rst_on});
            compare(2, {dout_off, ready_off, int_rst_off},
                    {model_dout_off, model_ready_off, model_int_rst_off});
            #(PERIOD / 8);
        end
    end

    initial begin
        #2 check_main;

        // en first, bias_ok later, mid-cycle
        cycle(1, 0, 0);
        cycle(1, 0, 1);
        cycle(1, 1, 1);
        run(80);

        // clk stopped, then en low with it stopped
        repeat (4) hold(1, 1);
        repeat (20) hold(0, 1);
        repeat (4) hold(1, 1);
        run(70);

        // bias_ok lost while running
        cycle(1, 0, 1);
        cycle(1, 0, 0);
        run(70);

        // short loss of en, at the synchroniser's release and inside the reset count
        glitch;
        run(1);
        glitch;
        run(20);
        glitch;
        run(80);

        // random en, bias_ok and v
        for (int i = 0; i < RANDOM_CYCLES; i++) begin
            int draw;
            draw = $unsigned($random(seed)) % 1000;
            if (draw < 2)
                glitch;
            else if (draw < 5)
                cycle(0, 1, $random(seed));
            else if (draw < 7)
                cycle(1, 0, $random(seed));
            else if (draw < 10)
                hold(en, bias_ok);
            else
                cycle(1, 1, $random(seed));
        end

        $display("# main: %0d random cycles, ready rose %0d times, %0d resets", RANDOM_CYCLES, ready_count,
                 reset_count);
        for (int i = 0; i < 3; i++)
            $display("# %s: %0d failures", case_names[i], case_failures[i]);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
