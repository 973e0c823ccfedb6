// Self-checking testbench of trim_reg
`timescale 1ns / 1ps
module trim_reg_tb;
    localparam int HALF = 20;
    localparam int MAX_BITS = 128;
    localparam int SHOWN = 20;

    localparam logic [4:0] RESET_CODE = 5'd7;
    localparam logic [7:0] ID = 8'hB1;

    logic rstn;
    logic csn;
    logic sclk = 1'b0;
    logic sdi = 1'b0;
    logic sdo;
    logic [4:0] cc;

    trim_reg dut (.RSTN(rstn), .CSN(csn), .SCLK(sclk), .SDI(sdi), .SDO(sdo), .CC(cc));

    int seed = 7919;
    int frames = 3000;
    int frame_number = 0;
    int checks = 0;
    int failures = 0;

    function automatic int pick(int low, int high);
        pick = low + int'({$random(seed)} % (high - low + 1));
    endfunction

    function automatic bit chance(int percent);
        chance = pick(0, 99) < percent;
    endfunction

    task automatic fail(string what);
        failures++;
        if (failures <= SHOWN)
            $display("MISMATCH t=%0t frame=%0d %s", $time, frame_number, what);
    endtask

    // Reference model of the port, driven from the same pin events as the DUT
    logic [4:0] model_code;
    logic model_armed;
    int model_edges;
    logic [15:0] model_word;
    logic [7:0] model_read;
    logic model_sdo;

    function automatic logic [7:0] register_value(logic [6:0] address);
        if (address == 7'h00) return {3'b000, model_code};
        if (address == 7'h7F) return ID;
        return 8'h00;
    endfunction

    task automatic model_reset;
        model_code = RESET_CODE;
        model_armed = 1'b0;
        model_edges = 0;
        model_sdo = 1'b0;
    endtask

    task automatic model_csn_fall;
        model_edges = 0;
        model_word = '0;
        model_sdo = 1'b0;
        if (rstn) model_armed = 1'b1;
    endtask

    task automatic model_csn_rise;
        model_edges = 0;
        model_sdo = 1'b0;
    endtask

    task automatic model_rise;
        if (!rstn || csn || !model_armed || model_edges >= 16) return;
        model_word = {model_word[14:0], sdi};
        model_edges++;
        if (model_edges == 16 && model_word[15] == 1'b0 && model_word[14:8] == 7'h00)
            model_code = model_word[4:0];
    endtask

    // The read flag is the first bit of the frame, so it sits at model_word[edges - 1]
    task automatic model_fall;
        model_sdo = 1'b0;
        if (!rstn || csn || model_edges < 8 || model_edges > 15) return;
        if (!model_word[model_edges - 1]) return;
        if (model_edges == 8) model_read = register_value(model_word[6:0]);
        model_sdo = model_read[15 - model_edges];
    endtask

    // Check the outputs against the model
    task automatic check_outputs(string where);
        checks++;
        if (sdo !== model_sdo) fail($sformatf("SDO %b, expected %b %s", sdo, model_sdo, where));
        if (cc !== model_code) fail($sformatf("CC %b, expected %b %s", cc, model_code, where));
    endtask

    // Hold the inputs for half a period, checking midway
    task automatic slot;
        #(HALF / 2);
        check_outputs("mid-slot");
        #(HALF / 2);
    endtask

    // Sample SDO as the host does, then raise SCLK
    int host_edges;
    logic host_reading;
    logic [7:0] host_byte;

    task automatic rise;
        check_outputs("at the rising edge");
        if (host_reading && host_edges >= 8 && host_edges < 16) host_byte = {host_byte[6:0], sdo};
        host_edges++;
        sclk = 1'b1;
        model_rise();
        slot();
    endtask

    task automatic fall(logic next_bit);
        sclk = 1'b0;
        sdi = next_bit;
        model_fall();
        slot();
    endtask

    // Pulse SCLK with CSN high or RSTN low; the port must ignore it
    task automatic stray_clocks(int count);
        repeat (count) begin
            sclk = 1'b1;
            model_rise();
            slot();
            sclk = 1'b0;
            sdi = chance(50);
            model_fall();
            slot();
        end
    endtask

    // Coverage bins
    typedef enum int {
        WRITE_CODE, WRITE_ID, WRITE_OTHER, READ_CODE, READ_ID, READ_OTHER,
        SHORT, LONG, LONG_32, LONG_SECOND_WRITE, EXACT_SETUP, EXACT_HOLD, STRETCHED,
        RESET_IN_FRAME, RELEASE_CSN_LOW, RELEASE_CSN_HIGH, FRAME_IN_RESET, RESET_IDLE,
        IDLE_CLOCKS, IDLE_X, BINS
    } bin_t;
    int covered[BINS];

    // Frame bits and how the frame is run
    logic stream[MAX_BITS];
    int edges;
    int setup_extra;
    int hold_extra;
    int reset_at;

    typedef enum int {RELEASE_REST, RELEASE_NEW_WORD, RELEASE_HIGH, RESTART_IN_RESET} reset_kind_t;
    reset_kind_t reset_kind;

    task automatic load_word(int first, logic [15:0] word);
        for (int i = 0; i < 16; i++) stream[first + i] = word[15 - i];
    endtask

    // Assert RSTN inside a frame, with SCLK low; returns 1 when the frame has ended
    task automatic reset_in_frame(input int at, output bit ended);
        ended = 1'b0;
        covered[RESET_IN_FRAME]++;
        rstn = 1'b0;
        model_reset();
        slot();
        if (chance(50)) stray_clocks(pick(1, 4));
        repeat (pick(0, 2)) slot();

        case (reset_kind)
            RELEASE_REST: begin
                rstn = 1'b1;
                slot();
                covered[RELEASE_CSN_LOW]++;
            end
            RELEASE_NEW_WORD: begin
                rstn = 1'b1;
                slot();
                load_word(at, {1'b0, 7'h00, 3'(pick(0, 7)), 5'(pick(0, 31))});
                edges = at + 16 + (chance(30) ? pick(1, 8) : 0);
                for (int i = at + 16; i < edges; i++) stream[i] = chance(50);
                covered[RELEASE_CSN_LOW]++;
            end
            RELEASE_HIGH: begin
                csn = 1'b1;
                model_csn_rise();
                slot();
                rstn = 1'b1;
                slot();
                covered[RELEASE_CSN_HIGH]++;
                ended = 1'b1;
            end
            RESTART_IN_RESET: begin
                csn = 1'b1;
                model_csn_rise();
                slot();
                csn = 1'b0;
                model_csn_fall();
                slot();
                rstn = 1'b1;
                slot();
                load_word(at, {1'b0, 7'h00, 3'(pick(0, 7)), 5'(pick(0, 31))});
                edges = at + 16;
                covered[FRAME_IN_RESET]++;
                covered[RELEASE_CSN_LOW]++;
            end
        endcase

        // Start the next bit with SCLK low, as the host would after the pause
        if (!ended) begin
            sdi = stream[at];
            slot();
        end
    endtask

    // Run one frame from stream[0 : edges - 1]
    task automatic run_frame;
        bit ended;
        logic [15:0] word;
        for (int i = 0; i < 16; i++) word[15 - i] = i < edges ? stream[i] : 1'b0;
        host_edges = 0;
        host_reading = edges >= 16 && word[15];
        host_byte = '0;

        // Open the frame half a period or more before the first edge
        sclk = 1'b0;
        csn = 1'b0;
        sdi = stream[0];
        model_csn_fall();
        slot();
        if (setup_extra == 0) covered[EXACT_SETUP]++;
        repeat (setup_extra) slot();

        for (int i = 0; i < edges; i++) begin
            if (i == reset_at) begin
                host_reading = 1'b0;
                reset_in_frame(i, ended);
                if (ended) return;
            end
            rise();
            if (i + 1 < edges) begin
                fall(stream[i + 1]);
                if (chance(4)) begin
                    covered[STRETCHED]++;
                    repeat (pick(1, 3)) slot();
                end
            end
        end

        // Check the byte that the host read
        if (host_reading && reset_at < 0) begin
            logic [7:0] expected;
            expected = register_value(word[14:8]);
            if (host_byte !== expected)
                fail($sformatf("read of 0x%02h gave 0x%02h, expected 0x%02h", word[14:8], host_byte, expected));
        end

        // Close the frame half a period or more after the last edge
        if (hold_extra == 0) begin
            covered[EXACT_HOLD]++;
            sclk = 1'b0;
            csn = 1'b1;
            sdi = chance(50);
            model_fall();
            model_csn_rise();
            slot();
        end else begin
            fall(chance(50));
            repeat (hold_extra - 1) slot();
            csn = 1'b1;
            model_csn_rise();
            slot();
        end
    endtask

    // Wait between frames with CSN high
    task automatic idle;
        if (chance(10)) begin
            covered[IDLE_X]++;
            sdi = 1'bx;
        end
        repeat (pick(1, 3)) slot();
        if (chance(10)) begin
            covered[IDLE_CLOCKS]++;
            stray_clocks(pick(1, 20));
        end

        // Pulse RSTN between frames, sometimes opening a frame under it
        if (chance(2)) begin
            covered[RESET_IDLE]++;
            rstn = 1'b0;
            model_reset();
            slot();
            if (chance(50)) begin
                covered[FRAME_IN_RESET]++;
                covered[RELEASE_CSN_LOW]++;
                csn = 1'b0;
                model_csn_fall();
                slot();
                rstn = 1'b1;
                slot();
                load_word(0, {1'b0, 7'h00, 8'(pick(0, 255))});
                for (int i = 0; i < 16; i++) begin
                    sdi = stream[i];
                    slot();
                    sclk = 1'b1;
                    model_rise();
                    slot();
                    sclk = 1'b0;
                    model_fall();
                end
                slot();
                csn = 1'b1;
                model_csn_rise();
                slot();
            end else begin
                covered[RELEASE_CSN_HIGH]++;
                repeat (pick(0, 2)) slot();
                rstn = 1'b1;
                slot();
            end
        end
        sdi = 1'b0;
    endtask

    // Build a frame: the word, its length and its timing
    task automatic plan_frame(logic [15:0] word, int length);
        logic [6:0] address;
        address = word[14:8];
        load_word(0, word);
        edges = length;
        setup_extra = chance(50) ? 0 : pick(1, 3);
        hold_extra = chance(50) ? 0 : pick(1, 3);
        reset_at = -1;

        if (length == 16) begin
            if (!word[15] && address == 7'h00) covered[WRITE_CODE]++;
            else if (!word[15] && address == 7'h7F) covered[WRITE_ID]++;
            else if (!word[15]) covered[WRITE_OTHER]++;
            else if (address == 7'h00) covered[READ_CODE]++;
            else if (address == 7'h7F) covered[READ_ID]++;
            else covered[READ_OTHER]++;
        end else if (length < 16) begin
            covered[SHORT]++;
        end else begin
            covered[LONG]++;
            if (length >= 32) covered[LONG_32]++;
        end

        // Fill a long frame with zeros, ones, noise or a second write to 0x00
        if (length > 16) begin
            int fill;
            fill = pick(0, 3);
            for (int i = 16; i < length; i++)
                stream[i] = fill == 0 ? 1'b0 : fill == 1 ? 1'b1 : logic'(chance(50));
            if (fill == 3 && length >= 32) begin
                load_word(16, {1'b0, 7'h00, 8'(pick(0, 255))});
                covered[LONG_SECOND_WRITE]++;
            end
        end
    endtask

    function automatic logic [15:0] random_word;
        logic flag;
        logic [6:0] address;
        int kind;
        kind = pick(0, 9);
        flag = kind >= 5;
        case (kind)
            0, 1, 2, 5, 6: address = 7'h00;
            3, 7: address = 7'h7F;
            default: address = 7'(pick(1, 126));
        endcase
        return {flag, address, 8'(pick(0, 255))};
    endfunction

    function automatic int random_length;
        int roll;
        roll = pick(0, 99);
        if (roll < 70) return 16;
        if (roll < 85) return pick(1, 15);
        return pick(17, 48);
    endfunction

    initial begin
        string bin_names[BINS];
        bin_names = '{"write 0x00", "write 0x7F", "write other", "read 0x00", "read 0x7F", "read other",
                      "short", "long", "long of 32 or more", "long with a second write",
                      "exact setup", "exact hold", "stretched low phase", "reset in frame",
                      "release with CSN low", "release with CSN high", "frame opened in reset",
                      "reset between frames", "clocks with CSN high", "SDI X with CSN high"};
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("frames=%d", frames));
        $display("trim_reg_tb: seed %0d, %0d random frames after the directed ones", seed, frames);

        // Reset from time 0, released with CSN high. RSTN and CSN leave X by nonblocking
        // assignment, after every always_ff has started waiting, so that the asynchronous resets
        // see an edge; a level held from the declaration would leave the RTL's registers at X.
        rstn <= 1'b0;
        csn <= 1'b1;
        model_reset();
        repeat (3) slot();
        rstn = 1'b1;
        covered[RELEASE_CSN_HIGH]++;
        slot();

        // Read the reset code and the identifier
        frame_number++;
        plan_frame({1'b1, 7'h00, 8'h00}, 16);
        setup_extra = 0;
        hold_extra = 0;
        run_frame();
        idle();
        frame_number++;
        plan_frame({1'b1, 7'h7F, 8'h00}, 16);
        run_frame();
        idle();

        // Write all ones, then try to overwrite the identifier
        frame_number++;
        plan_frame({1'b0, 7'h00, 8'hFF}, 16);
        run_frame();
        idle();
        frame_number++;
        plan_frame({1'b0, 7'h7F, 8'h00}, 16);
        run_frame();
        idle();

        // Send two writes in one frame of 32 edges; only the first may commit
        frame_number++;
        plan_frame({1'b0, 7'h00, 8'h05}, 32);
        load_word(16, {1'b0, 7'h00, 8'h1A});
        run_frame();
        idle();

        // Cut a write to 0x00 with RSTN and send a whole new write before CSN rises
        frame_number++;
        plan_frame({1'b0, 7'h00, 8'h1C}, 16);
        reset_at = 5;
        reset_kind = RELEASE_NEW_WORD;
        run_frame();
        idle();
        $display("trim_reg_tb: directed frames done, %0d failures", failures);

        // Run the seeded random frames
        repeat (frames) begin
            frame_number++;
            plan_frame(random_word(), random_length());
            if (chance(4)) begin
                reset_at = pick(0, edges - 1);
                reset_kind = reset_kind_t'(pick(0, 3));
            end
            run_frame();
            idle();
            if (frame_number % 500 == 0)
                $display("trim_reg_tb: frame %0d, %0d checks, %0d failures", frame_number, checks, failures);
        end

        // Count each empty coverage bin as a failure
        for (int bin = 0; bin < BINS; bin++) begin
            $display("trim_reg_tb: covered %0d: %s", covered[bin], bin_names[bin]);
            if (covered[bin] == 0) begin
                failures++;
                $display("MISMATCH coverage bin never hit: %s", bin_names[bin]);
            end
        end

        $display("SUMMARY trim_reg_tb frames=%0d checks=%0d failures=%0d", frame_number, checks, failures);
        $finish(0);
    end
endmodule
