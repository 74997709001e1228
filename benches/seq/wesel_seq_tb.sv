`timescale 1ns / 1ps

module wesel_seq_tb #(
    parameter int WIDTH = 8
);

  localparam int OUTPUTS = WIDTH == 10 ? 14 : 8;
  localparam int TOP = (1 << WIDTH) - 1;
  localparam int PRE1_CLOCKS = 6000;
  localparam int PRE2_CLOCKS = 300;
  localparam int BUFFER_HOLD = 50;
  localparam int BUFFER_START = PRE1_CLOCKS + PRE2_CLOCKS + 3;
  // sel_lad is first read on the clock after the hold, so en_buf stays high 51 clocks at the least
  localparam int FIRST_CHOICE = BUFFER_START + BUFFER_HOLD + 1;
  localparam int MAX_CLOCKS = 60000;
  localparam int LISTED = 20;

  logic clk = 1'b0;
  logic rst_n;
  logic [WIDTH-1:0] code;
  logic test_en, strobe, sel_lad;
  wire [OUTPUTS-1:0] dac;
  wire en_pre1, en_pre2, en_buf, en_lad;

  wesel_seq #(.WIDTH(WIDTH)) dut (.*);

  always #10 clk = !clk;

  int failures = 0;
  int x_outputs = 0;
  int clock_count = 0;
  bit finished = 1'b0;
  bit reset_watch = 1'b0;
  integer seed = 11;

  function automatic void fail(input string what);
    failures++;
    if (failures <= LISTED) $display("%t  %s", $realtime, what);
  endfunction

  // reference decode
  function automatic int rank(input int leg);
    case (leg)
      3: return 0;
      4: return 1;
      2: return 2;
      5: return 3;
      1: return 4;
      6: return 5;
      default: return 6;
    endcase
  endfunction

  function automatic logic [OUTPUTS-1:0] decoded(input logic [WIDTH-1:0] value);
    logic [6:0] legs;

    if (WIDTH == 8) return value;
    for (int leg = 0; leg < 7; leg++) legs[leg] = (value >> 7) > rank(leg);
    return {legs, value[6:0]};
  endfunction

  // reference model
  logic [WIDTH-1:0] model_code;
  logic model_pre1, model_pre2, model_buf, model_lad;
  logic [2:0] test_seen, strobe_seen, lad_seen;
  int released, test_age;
  bit breaking;

  bit strobe_in_precharge, wrapped, held_choice, to_ladder, to_buffer;
  bit exit_pre1, exit_pre2, exit_buffer, exit_ladder, reset_in_test;
  int normal_codes = 0;
  int steps = 0;
  logic [7:0] groups_seen = '0;

  always @(posedge clk or negedge rst_n) begin : model
    logic test_sync, lad_sync, step;

    if (!rst_n) begin
      if (model_pre1 || model_pre2 || model_buf || model_lad) reset_in_test = 1'b1;
      released = 0;
      test_age = 0;
      breaking = 1'b0;
      {test_seen, strobe_seen, lad_seen} = '0;
      {model_code, model_pre1, model_pre2, model_buf, model_lad} = '0;
    end else if (released < 2) begin
      // two-flop reset release
      released++;
    end else begin
      // pins as the synchronizers hand them over, two clocks late
      test_sync = test_seen[1];
      lad_sync = lad_seen[1];
      step = strobe_seen[1] && !strobe_seen[2];
      test_seen = {test_seen[1:0], test_en};
      strobe_seen = {strobe_seen[1:0], strobe};
      lad_seen = {lad_seen[1:0], sel_lad};

      if (!test_sync) begin
        if (model_pre1) exit_pre1 = 1'b1;
        if (model_pre2) exit_pre2 = 1'b1;
        if (model_buf) exit_buffer = 1'b1;
        if (model_lad) exit_ladder = 1'b1;
        if (code !== model_code) normal_codes++;
        model_code = code;
        groups_seen[model_code >> 7] = 1'b1;
        {model_pre1, model_pre2, model_buf, model_lad} = '0;
        test_age = 0;
        breaking = 1'b0;
      end else begin
        test_age++;

        if (step) begin
          if (model_pre1 || model_pre2) strobe_in_precharge = 1'b1;
          if (model_code == TOP) wrapped = 1'b1;
          model_code = model_code + 1'b1;
          steps++;
        end

        model_pre1 = test_age <= PRE1_CLOCKS;
        model_pre2 = test_age >= PRE1_CLOCKS + 2 && test_age <= PRE1_CLOCKS + PRE2_CLOCKS + 1;

        if (test_age == BUFFER_START) begin
          model_buf = 1'b1;
          model_lad = 1'b0;
        end else if (test_age > BUFFER_START && test_age < FIRST_CHOICE) begin
          if (lad_sync) held_choice = 1'b1;
        end else if (test_age >= FIRST_CHOICE) begin
          if (breaking) begin
            breaking = 1'b0;
            model_buf = !lad_sync;
            model_lad = lad_sync;
            if (lad_sync) to_ladder = 1'b1;
            else to_buffer = 1'b1;
          end else if (lad_sync != model_lad) begin
            breaking = 1'b1;
            model_buf = 1'b0;
            model_lad = 1'b0;
          end
        end
      end
    end
  end

  // outputs against the model
  function automatic void compare(input string name, input logic [13:0] seen,
                                  input logic [13:0] expected);
    if (seen !== expected) fail($sformatf("%-7s is %0h, model %0h", name, seen, expected));
  endfunction

  always @(negedge clk) begin
    compare("dac", dac, decoded(model_code));
    compare("en_pre1", en_pre1, model_pre1);
    compare("en_pre2", en_pre2, model_pre2);
    compare("en_buf", en_buf, model_buf);
    compare("en_lad", en_lad, model_lad);
  end

  // enable rules on the pins alone
  localparam int PRE1 = 3, PRE2 = 2, BUF = 1, LAD = 0;
  logic [3:0] enables_before = '0;
  int high_clocks = 0, low_clocks = 0, last_run = 0, last_enable = -1;
  bit buffer_after_precharge = 1'b0;
  bit pre1_full, pre2_full, ladder_after_hold;

  function automatic string enable_name(input int index);
    case (index)
      PRE1: return "en_pre1";
      PRE2: return "en_pre2";
      BUF: return "en_buf";
      LAD: return "en_lad";
      default: return "no enable";
    endcase
  endfunction

  always @(negedge clk) begin : rules
    logic [3:0] enables;
    int rising;

    enables = {en_pre1, en_pre2, en_buf, en_lad};
    if (!$isunknown(enables)) begin
      if (enables != 0 && (enables & (enables - 4'd1)) != 0)
        fail($sformatf("more than one enable high (pre1 pre2 buf lad = %b)", enables));

      rising = -1;
      for (int i = 0; i < 4; i++) begin
        if (enables[i] && !enables_before[i]) rising = i;
        if (!enables[i] && enables_before[i]) begin
          last_enable = i;
          last_run = high_clocks;
        end
      end

      if (rising == PRE2 || rising == BUF || rising == LAD) begin
        if (low_clocks != 1)
          fail($sformatf("%s rose after %0d clocks with every enable low, not 1",
                         enable_name(rising), low_clocks));
      end

      // a one-clock dip of sel_lad opens the path and then closes the same gate again
      case (rising)
        PRE2: begin
          if (last_enable != PRE1 || last_run != PRE1_CLOCKS)
            fail($sformatf("en_pre2 rose after en_pre1 was high %0d clocks", last_run));
          else pre1_full = 1'b1;
        end
        BUF: begin
          buffer_after_precharge = last_enable == PRE2;
          if (last_enable == PRE2) begin
            if (last_run != PRE2_CLOCKS)
              fail($sformatf("en_buf rose after en_pre2 was high %0d clocks", last_run));
            else pre2_full = 1'b1;
          end else if (last_enable != LAD && last_enable != BUF)
            fail($sformatf("en_buf rose after %s", enable_name(last_enable)));
        end
        LAD: begin
          if (last_enable != BUF && last_enable != LAD)
            fail("en_lad rose without a path gate before it");
          else if (last_enable == BUF && buffer_after_precharge) begin
            if (last_run < BUFFER_HOLD)
              fail($sformatf("en_lad rose after en_buf was high only %0d clocks", last_run));
            else ladder_after_hold = 1'b1;
          end
        end
        default: ;
      endcase

      high_clocks = enables == 0 ? 0 : rising >= 0 ? 1 : high_clocks + 1;
      low_clocks = enables == 0 ? low_clocks + 1 : 0;
    end
    enables_before = enables;
  end

  // unknown outputs around reset
  always @(negedge clk) begin : unknowns
    logic [OUTPUTS+3:0] outputs;

    outputs = {dac, en_pre1, en_pre2, en_buf, en_lad};
    if (reset_watch)
      for (int i = 0; i < OUTPUTS + 4; i++)
        if (outputs[i] === 1'bx || outputs[i] === 1'bz) x_outputs++;
  end

  always @(posedge clk) begin
    clock_count++;
    if (clock_count == MAX_CLOCKS) $finish(0);
  end

  // stimulus, changed 5 ns after the rising edge
  task automatic clocks(input int count);
    repeat (count) @(posedge clk);
    #5;
  endtask

  task automatic pulse_strobe(input int count);
    repeat (count) begin
      strobe = 1'b1;
      clocks(3);
      strobe = 1'b0;
      clocks(3);
    end
  endtask

  task automatic reset_with_noise(input int count);
    rst_n = 1'b0;
    reset_watch = 1'b1;
    repeat (count) begin
      code = $random(seed);
      {test_en, strobe, sel_lad} = $random(seed);
      clocks(1);
    end
  endtask

  task automatic release_reset;
    clocks(1);
    rst_n = 1'b1;
    clocks(12);
    reset_watch = 1'b0;
  endtask

  localparam logic [79:0] CODES = {8'd3, 8'd128, 8'd252, 8'd0, 8'd255, 8'd85, 8'd170, 8'd1,
                                    8'd254, 8'd127};
  localparam logic [99:0] CODES10 = {10'd12, 10'd512, 10'd1008, 10'd0, 10'd1023, 10'd341,
                                     10'd682, 10'd1, 10'd1022, 10'd511};

  task automatic normal_codes_run;
    for (int i = 0; i < 10; i++) begin
      code = WIDTH == 10 ? CODES10[99 - 10 * i -: 10] : CODES[79 - 8 * i -: 8];
      clocks(2);
    end
    repeat (20) begin
      code = $random(seed);
      clocks(1);
    end
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 10);

    // reset test, pins unknown until just before release
    rst_n = 1'b0;
    {code, test_en, strobe, sel_lad} = 'x;
    reset_watch = 1'b1;
    clocks(5);
    code = 3;
    {test_en, strobe, sel_lad} = '0;
    release_reset;

    normal_codes_run;
    if (WIDTH == 10)
      for (int value = 0; value <= TOP; value++) begin
        code = value;
        clocks(1);
      end

    // ladder selected before entry, steps in the precharge, wrap on the ladder path
    code = TOP - 5;
    clocks(2);
    sel_lad = 1'b1;
    test_en = 1'b1;
    clocks(100);
    code = 17;
    pulse_strobe(3);
    clocks(PRE1_CLOCKS - 18);
    pulse_strobe(1);
    clocks(300);
    pulse_strobe(4);
    if (WIDTH == 10) pulse_strobe(TOP + 1);
    sel_lad = 1'b0;
    clocks(30);
    sel_lad = 1'b1;
    clocks(30);
    // one-clock dip of sel_lad
    sel_lad = 1'b0;
    clocks(1);
    sel_lad = 1'b1;
    clocks(20);
    test_en = 1'b0;
    clocks(10);

    // buffered entry, ladder asked for during the hold, wrap on the buffered path
    code = TOP - 1;
    sel_lad = 1'b0;
    clocks(3);
    test_en = 1'b1;
    clocks(BUFFER_START + 25);
    sel_lad = 1'b1;
    clocks(70);
    sel_lad = 1'b0;
    clocks(5);
    pulse_strobe(2);
    clocks(10);
    test_en = 1'b0;
    code = 42;
    clocks(10);

    // exit in the first precharge after one clock out, then in the second
    test_en = 1'b1;
    clocks(1000);
    test_en = 1'b0;
    clocks(1);
    test_en = 1'b1;
    clocks(PRE1_CLOCKS + 150);
    test_en = 1'b0;
    clocks(10);

    // reset in the first precharge, entry again from reset, reset on the ladder path
    sel_lad = 1'b1;
    test_en = 1'b1;
    clocks(2000);
    reset_with_noise(4);
    code = 200;
    {test_en, strobe, sel_lad} = 3'b101;
    release_reset;
    clocks(FIRST_CHOICE + 100);
    reset_with_noise(4);
    code = 99;
    {test_en, strobe, sel_lad} = '0;
    release_reset;

    normal_codes_run;
    finished = 1'b1;
    $finish(0);
  end

  function automatic void covered(input bit seen, input string what);
    if (!seen) fail({"not exercised: ", what});
  endfunction

  final begin
    if (!finished) fail($sformatf("run ended at clock %0d before its last step", clock_count));
    covered(normal_codes >= 40, "normal-mode codes");
    covered(strobe_in_precharge, "strobe during the precharge");
    covered(wrapped, $sformatf("step from %0d to 0", TOP));
    if (WIDTH == 10) begin
      covered(groups_seen == 8'hff, "every thermometer count in normal mode");
      covered(steps > TOP, "a full lap of strobe steps");
    end
    covered(pre1_full, "full first precharge");
    covered(pre2_full, "full second precharge");
    covered(held_choice, "ladder asked for during the buffered hold");
    covered(ladder_after_hold, "ladder path after the hold");
    covered(to_ladder && to_buffer, "path changes both ways");
    covered(exit_pre1, "exit in the first precharge");
    covered(exit_pre2, "exit in the second precharge");
    covered(exit_buffer, "exit on the buffered path");
    covered(exit_ladder, "exit on the ladder path");
    covered(reset_in_test, "reset in test mode");
    if (failures > LISTED) $display("(%0d more not listed)", failures - LISTED);
    $display("x_outputs = %0d", x_outputs);
    $display("failures = %0d", failures);
  end

endmodule
