// Test-mode register testbench
`timescale 1ns/1ps

module tb_bhamix_tm;

    localparam logic [5:0] KEY = 6'b101101;
    localparam int SEED = 11;
    localparam int RANDOM_FRAMES = 2000;
    localparam int REPORT_LIMIT = 20;

    logic tm_clk;
    logic tm_sdi;
    logic tm_load;
    logic rst_n;
    wire pd, lo_only, readout, tm_sdo;

    bhamix_tm dut (
        .tm_clk(tm_clk),
        .tm_sdi(tm_sdi),
        .tm_load(tm_load),
        .rst_n(rst_n),
        .pd(pd),
        .lo_only(lo_only),
        .readout(readout),
        .tm_sdo(tm_sdo)
    );

    // Reference model
    logic [7:0] model_frame;
    logic [1:0] model_mode;

    task automatic model_reset();
        model_frame = 8'd0;
        model_mode = 2'b00;
    endtask

    task automatic model_clock(input logic sdi, input logic load);
        if (!rst_n)
            return;
        if (!load)
            model_frame = {model_frame[6:0], sdi};
        else if (model_frame[7:2] == KEY)
            model_mode = model_frame[1:0];
    endtask

    // Comparison
    int failures = 0;
    int checks = 0;
    int reset_unknown = 0;
    int seed = SEED;
    string group = "";

    task automatic check(input string where);
        logic [3:0] expected, actual;
        expected = {model_mode == 2'b11, model_mode == 2'b01, model_mode == 2'b10, model_frame[7]};
        actual = {pd, lo_only, readout, tm_sdo};
        checks++;
        if (actual !== expected) begin
            failures++;
            if (failures <= REPORT_LIMIT)
                $display("mismatch at %0t in %s (%s): pd lo_only readout tm_sdo = %b, expected %b",
                         $time, group, where, actual, expected);
        end
    endtask

    // One tm_clk period of 20 ns, 50 MHz. Inputs change 10 ns ahead of the rising edge, as a
    // tester drives them, and the outputs are compared 5 ns after it. A reset pulse, when
    // asked for, starts reset_at ns into the period and lasts reset_ns. Half-ns offsets keep
    // it off the clock edges, so that event order in the simulator cannot decide the result.
    task automatic cycle(input logic sdi, input logic load, input real reset_at = -1.0,
                         input real reset_ns = 2.0);
        tm_sdi = sdi;
        tm_load = load;
        fork
            begin
                #10 tm_clk = 1'b1;
                model_clock(sdi, load);
                #5 check("after the rising edge");
                #5 tm_clk = 1'b0;
            end
            begin
                if (reset_at >= 0.0) begin
                    #(reset_at) rst_n = 1'b0;
                    model_reset();
                    #0.25 check("in reset");
                    #(reset_ns - 0.25) rst_n = 1'b1;
                end
            end
        join
    endtask

    task automatic shift(input logic [15:0] bits, input int length);
        for (int i = length - 1; i >= 0; i--)
            cycle(bits[i], 1'b0);
    endtask

    task automatic load(input int cycles = 1);
        repeat (cycles) cycle(1'b0, 1'b1);
    endtask

    task automatic send(input logic [7:0] frame);
        shift({8'd0, frame}, 8);
        load();
    endtask

    task automatic set_mode(input logic [1:0] mode);
        send({KEY, mode});
    endtask

    task automatic start(input string name);
        group = name;
        $display("running %s", name);
    endtask

    // Count unknown outputs
    task automatic count_unknown(input string where);
        logic [3:0] actual;
        actual = {pd, lo_only, readout, tm_sdo};
        for (int i = 0; i < 4; i++)
            if (actual[i] === 1'bx || actual[i] === 1'bz) begin
                reset_unknown++;
                $display("unknown output at %0t %s: pd lo_only readout tm_sdo = %b",
                         $time, where, actual);
            end
    endtask

    initial begin
        logic [7:0] frame;
        logic [5:0] key;
        logic [1:0] mode;
        logic [15:0] bits;
        int length, split;

        $timeformat(-9, 2, " ns", 0);

        // Reset test, with tm_sdi and tm_load unknown and tm_clk running under reset. Every
        // input starts unknown, as at power-up, and rst_n falls 1 ns later.
        start("reset test");
        tm_clk = 1'b0;
        #1 rst_n = 1'b0;
        #4 count_unknown("at power-up in reset");
        repeat (4) begin
            #10 tm_clk = 1'b1;
            #5 count_unknown("in reset after a rising tm_clk");
            #5 tm_clk = 1'b0;
        end
        tm_sdi = 1'b0;
        tm_load = 1'b0;
        #5 rst_n = 1'b1;
        #5 count_unknown("after reset release");
        model_reset();
        for (int i = 0; i < 10; i++) begin
            cycle(1'b0, i == 9);
            count_unknown("while clocking after reset");
        end
        set_mode(2'b11);
        cycle(1'b0, 1'b0, 3.5);
        count_unknown("after a reset from power-down");

        // Every mode in turn, from every mode
        start("every mode in turn");
        for (int from = 0; from < 4; from++)
            for (int to = 0; to < 4; to++) begin
                set_mode(from[1:0]);
                set_mode(to[1:0]);
                load(2);
            end

        // Wrong keys leave the mode alone
        start("wrong keys");
        for (int wrong = 0; wrong < 64; wrong++) begin
            if (wrong[5:0] == KEY)
                continue;
            for (int mode_index = 0; mode_index < 4; mode_index++) begin
                set_mode(2'(mode_index + 1));
                send({wrong[5:0], mode_index[1:0]});
            end
        end

        // Short frames
        start("short frames");
        for (int i = 0; i < 300; i++) begin
            set_mode(2'($random(seed)));
            length = 1 + {$random(seed)} % 7;
            bits = 16'($random(seed));
            if (i % 3 == 0)
                bits = {8'd0, KEY, 2'($random(seed))} >> (8 - length);
            shift(bits, length);
            load();
        end

        // Long frames, the last eight bits counting
        start("long frames");
        for (int i = 0; i < 300; i++) begin
            set_mode(2'($random(seed)));
            length = 9 + {$random(seed)} % 8;
            bits = 16'($random(seed));
            case (i % 3)
                0: bits[7:2] = KEY;
                1: bits = {KEY, 2'($random(seed)), 8'($random(seed))} >> (16 - length);
                default: ;
            endcase
            shift(bits, length);
            load();
        end

        // tm_load in mid-frame
        start("tm_load in mid-frame");
        for (int i = 0; i < 300; i++) begin
            set_mode(2'($random(seed)));
            frame = {KEY, 2'($random(seed))};
            split = 1 + {$random(seed)} % 7;
            shift({8'd0, frame >> (8 - split)}, split);
            load(1 + {$random(seed)} % 2);
            shift({8'd0, frame}, 8 - split);
            load();
        end

        // Reset in mid-frame
        start("reset in mid-frame");
        for (int i = 0; i < 300; i++) begin
            set_mode(2'($random(seed)));
            frame = {KEY, 2'($random(seed))};
            split = 1 + {$random(seed)} % 7;
            shift({8'd0, frame >> (8 - split)}, split);
            cycle(frame[8 - split - 1], 1'b0, 0.5 + {$random(seed)} % 19);
            shift({8'd0, frame}, 8 - split - 1);
            load();
            if (i % 2 == 0)
                send(frame);
        end

        // Reset during a load, before, across and after the rising edge
        start("reset during a load");
        for (int i = 0; i < 300; i++) begin
            mode = 2'($random(seed));
            set_mode(2'($random(seed)));
            shift({8'd0, KEY, mode}, 8);
            cycle(1'b0, 1'b1, 0.5 + {$random(seed)} % 19, 0.5 + {$random(seed)} % 4);
            load();
            set_mode(mode);
        end

        // Random frames
        start("random frames");
        for (int i = 0; i < RANDOM_FRAMES; i++) begin
            key = ($random(seed) & 1) ? KEY : 6'($random(seed));
            frame = {key, 2'($random(seed))};
            if ({$random(seed)} % 16 == 0)
                cycle(1'b0, 1'b0, 0.5 + {$random(seed)} % 19);
            length = ({$random(seed)} % 4 == 0) ? 6 + {$random(seed)} % 5 : 8;
            shift({8'($random(seed)), frame}, length);
            load({$random(seed)} % 8 == 0 ? 0 : 1 + {$random(seed)} % 2);
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("reset_unknown = %0d", reset_unknown);
        $finish;
    end

endmodule
