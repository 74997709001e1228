module wesel_seq #(
    parameter int WIDTH = 8,
    parameter int PRE1_CYCLES = 6000,
    parameter int PRE2_CYCLES = 300,
    parameter int SETTLE_CYCLES = 50,
    localparam int OUTPUTS = WIDTH == 10 ? 14 : 8
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [WIDTH-1:0]   code,
    input  logic               test_en,
    input  logic               strobe,
    input  logic               sel_lad,
    output logic [OUTPUTS-1:0] dac,
    output logic               en_pre1,
    output logic               en_pre2,
    output logic               en_buf,
    output logic               en_lad
);

  if (WIDTH != 8 && WIDTH != 10) begin : width_check
    $error("wesel_seq: WIDTH must be 8 or 10");
  end

  localparam int LONGEST = PRE1_CYCLES > PRE2_CYCLES ?
      (PRE1_CYCLES > SETTLE_CYCLES ? PRE1_CYCLES : SETTLE_CYCLES) :
      (PRE2_CYCLES > SETTLE_CYCLES ? PRE2_CYCLES : SETTLE_CYCLES);
  localparam int COUNT_BITS = $clog2(LONGEST) + 1;

  typedef enum logic [2:0] {
    NORMAL,
    PRECHARGE1,
    GAP1,
    PRECHARGE2,
    GAP2,
    SETTLE,
    PATH,
    CHANGE
  } state_t;

  // reset release
  logic reset_meta, reset_sync_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta   <= 1'b0;
      reset_sync_n <= 1'b0;
    end else begin
      reset_meta   <= 1'b1;
      reset_sync_n <= reset_meta;
    end
  end

  // tester pin synchronizers
  logic [2:0] pins_meta, pins_sync;
  logic strobe_last;
  wire test_mode = pins_sync[0];
  wire strobe_sync = pins_sync[1];
  wire lad_selected = pins_sync[2];

  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      pins_meta   <= '0;
      pins_sync   <= '0;
      strobe_last <= 1'b0;
    end else begin
      pins_meta   <= {sel_lad, strobe, test_en};
      pins_sync   <= pins_meta;
      strobe_last <= strobe_sync;
    end
  end

  wire strobe_rise = strobe_sync && !strobe_last;

  // code register
  logic [WIDTH-1:0] current_code, next_code;

  always_comb begin
    if (!test_mode) next_code = code;
    else if (strobe_rise) next_code = current_code + 1'b1;
    else next_code = current_code;
  end

  if (WIDTH == 8) begin : binary
    assign current_code = dac;

    always_ff @(posedge clk or negedge reset_sync_n) begin
      if (!reset_sync_n) dac <= '0;
      else dac <= next_code;
    end
  end else begin : segmented
    // Bit R of the thermometer is set when code[9:7] exceeds R, and leg K takes the bit of its rank.
    // The legs turn on from the middle of the row outwards on alternate sides (3 4 2 5 1 6 0), which
    // keeps a linear gradient along the row within one leg's error. Each output is decoded from the
    // next code into a flip-flop of its own to give its level shifter one edge per change.
    logic [6:0] thermometer;

    for (genvar rank = 0; rank < 7; rank++) begin : ranks
      assign thermometer[rank] = next_code[9:7] > rank;
    end

    always_ff @(posedge clk or negedge reset_sync_n) begin
      if (!reset_sync_n) begin
        current_code <= '0;
        dac          <= '0;
      end else begin
        current_code <= next_code;
        dac <= {thermometer[5], thermometer[3], thermometer[1], thermometer[0], thermometer[2],
                thermometer[4], thermometer[6], next_code[6:0]};
      end
    end
  end

  // test path sequence
  state_t state;
  logic [COUNT_BITS-1:0] count;
  logic path_lad;

  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      state    <= NORMAL;
      count    <= '0;
      path_lad <= 1'b0;
      en_pre1  <= 1'b0;
      en_pre2  <= 1'b0;
      en_buf   <= 1'b0;
      en_lad   <= 1'b0;
    end else if (!test_mode) begin
      state   <= NORMAL;
      en_pre1 <= 1'b0;
      en_pre2 <= 1'b0;
      en_buf  <= 1'b0;
      en_lad  <= 1'b0;
    end else begin
      case (state)
        NORMAL: begin
          state   <= PRECHARGE1;
          count   <= COUNT_BITS'(PRE1_CYCLES - 1);
          en_pre1 <= 1'b1;
        end
        PRECHARGE1:
          if (count == 0) begin
            state   <= GAP1;
            en_pre1 <= 1'b0;
          end else count <= count - 1'b1;
        GAP1: begin
          state   <= PRECHARGE2;
          count   <= COUNT_BITS'(PRE2_CYCLES - 1);
          en_pre2 <= 1'b1;
        end
        PRECHARGE2:
          if (count == 0) begin
            state   <= GAP2;
            en_pre2 <= 1'b0;
          end else count <= count - 1'b1;
        // The buffered path always follows the precharge, whatever sel_lad says, and holds for
        // SETTLE_CYCLES so that ATEST settles through the isolation resistor. Closing the ladder
        // gate on the precharge residue would drag lad, and OUT with it.
        GAP2: begin
          state    <= SETTLE;
          count    <= COUNT_BITS'(SETTLE_CYCLES - 1);
          path_lad <= 1'b0;
          en_buf   <= 1'b1;
        end
        SETTLE:
          if (count == 0) state <= PATH;
          else count <= count - 1'b1;
        PATH:
          // both path gates off for one clock on every change
          if (lad_selected != path_lad) begin
            state  <= CHANGE;
            en_buf <= 1'b0;
            en_lad <= 1'b0;
          end
        CHANGE: begin
          state    <= PATH;
          path_lad <= lad_selected;
          en_buf   <= !lad_selected;
          en_lad   <= lad_selected;
        end
        default: state <= NORMAL;
      endcase
    end
  end

endmodule
