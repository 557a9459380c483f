// Self-checking testbench of jtp_trim_reg against a reference model
`timescale 1ns/1ps

module jtp_trim_reg_tb;

    localparam real HALF_PERIOD = 50.0;
    localparam int RANDOM_CYCLES = 3000;
    localparam int SHOWN_MISMATCHES = 20;

    logic       sclk = 1'b0;
    logic       sdi = 1'b0;
    logic       sle = 1'b0;
    logic       rst_n = 1'b1;
    logic       sdo;
    logic [4:0] trim;
    logic       en;
    logic       low;

    int checks = 0;
    int failures = 0;

    jtp_trim_reg dut (
        .sclk(sclk), .sdi(sdi), .sle(sle), .rst_n(rst_n),
        .sdo(sdo), .trim(trim), .en(en), .low(low)
    );

    // 10 MHz sclk, rising edges at 50 ns + k * 100 ns
    initial forever #(HALF_PERIOD) sclk = ~sclk;

    // reference model
    bit [6:0] chain;
    bit       model_en;
    bit       model_low;
    bit [4:0] model_trim;

    function automatic void model_reset();
        chain = {1'b0, 1'b0, 5'd16};
        model_en = 1'b0;
        model_low = 1'b0;
        model_trim = 5'd16;
    endfunction

    function automatic void model_clock(bit data, bit load);
        if (load) begin
            model_en = chain[6];
            model_low = chain[5];
            model_trim = chain[4:0];
        end else begin
            chain = {chain[5:0], data};
        end
    endfunction

    task automatic compare(string moment);
        checks++;
        if (sdo !== chain[6] || trim !== model_trim || en !== model_en || low !== model_low) begin
            failures++;
            if (failures <= SHOWN_MISMATCHES)
                $display("mismatch %s at %0t ns: sdo %b trim %b en %b low %b, model sdo %b trim %b en %b low %b",
                         moment, $time, sdo, trim, en, low, chain[6], model_trim, model_en, model_low);
        end
    endtask

    // The model samples sdi and sle at the rising edge, where they have been
    // stable for half a period, and the outputs are compared 5 ns later.
    always @(posedge sclk) begin
        if (rst_n === 1'b1)
            model_clock(sdi, sle);
        else
            model_reset();
        #5 compare("after sclk");
    end

    always @(negedge rst_n) begin
        model_reset();
        #1 compare("in reset");
    end

    // stimulus
    // Inputs change at the falling edge, which gives 50 ns of setup and hold.
    task automatic cycle(bit data, bit load);
        @(negedge sclk);
        sdi = data;
        sle = load;
        @(posedge sclk);
    endtask

    task automatic send(bit [6:0] word);
        for (int index = 6; index >= 0; index--)
            cycle(word[index], 1'b0);
    endtask

    task automatic latch();
        cycle(1'b0, 1'b1);
    endtask

    // Each bit of sdo is read in the low phase before the edge that shifts it out.
    task automatic read_back(bit [6:0] latched);
        bit [6:0] word;
        for (int index = 0; index < 7; index++) begin
            @(negedge sclk);
            #10 word = {word[5:0], sdo};
            sdi = index[0];
            sle = 1'b0;
            @(posedge sclk);
        end
        checks++;
        if (word !== latched) begin
            failures++;
            $display("read-back at %0t ns: %b, latched %b", $time, word, latched);
        end
    endtask

    // Release only in the low phase, 10 ns to 40 ns before the next rising edge.
    task automatic release_reset(int unsigned offset);
        @(negedge sclk);
        #(10 + offset % 31) rst_n = 1'b1;
        #1 compare("after reset");
    endtask

    task automatic hold_reset(int cycles);
        rst_n = 1'b0;
        repeat (cycles) @(posedge sclk);
        release_reset(0);
    endtask

    integer cycle_seed = 1;
    integer reset_seed = 2;
    bit random_done = 1'b0;

    initial begin
        #20 hold_reset(2);

        // latch right after reset, twice
        latch();
        latch();

        // every code in both settings with en low and high, each read back on sdo
        for (int enable = 0; enable < 2; enable++) begin
            for (int setting = 0; setting < 2; setting++) begin
                for (int code = 0; code < 32; code++) begin
                    send({enable[0], setting[0], code[4:0]});
                    latch();
                    read_back({enable[0], setting[0], code[4:0]});
                end
            end
        end

        // setting changes with en high and the code held
        send(7'b1_0_10110);
        latch();
        send(7'b1_1_10110);
        latch();
        read_back(7'b1_1_10110);
        send(7'b1_0_10110);
        latch();
        read_back(7'b1_0_10110);

        // two words in a row
        send(7'b1_1_00101);
        latch();
        send(7'b0_0_11010);
        latch();

        // sle held for two edges
        send(7'b1_1_10011);
        cycle(1'b1, 1'b1);
        cycle(1'b0, 1'b1);
        read_back(7'b1_1_10011);

        // short word of three bits
        send(7'b1_1_11111);
        latch();
        cycle(1'b0, 1'b0);
        cycle(1'b1, 1'b0);
        cycle(1'b0, 1'b0);
        latch();

        // reset in the middle of a word
        send(7'b1_1_01010);
        latch();
        cycle(1'b1, 1'b0);
        cycle(1'b0, 1'b0);
        hold_reset(1);
        latch();

        // random words with resets at random times
        fork
            begin
                repeat (RANDOM_CYCLES)
                    cycle($random(cycle_seed) & 1, ($random(cycle_seed) & 7) == 0);
                random_done = 1'b1;
            end
            while (!random_done) begin
                #({$random(reset_seed)} % 3000000 / 1000.0);
                if (!random_done) begin
                    rst_n = 1'b0;
                    #({$random(reset_seed)} % 300000 / 1000.0);
                    release_reset({$random(reset_seed)});
                end
            end
        join

        repeat (2) @(posedge sclk);
        #10;
        $display("checks = %0d", checks);
        if (checks == 0) begin
            $display("no check ran, counted as a failure");
            failures = 1;
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
