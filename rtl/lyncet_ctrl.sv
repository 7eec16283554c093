// Lyncet controller

module lyncet_ctrl
  import lyncet_ctrl_pkg::*;
#(
  parameter int CAL_LOW = RATIO_LOW,
  parameter int CAL_HIGH = RATIO_HIGH
) (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       fb,
  input  logic [5:0] ratio_req,
  input  logic       req,
  input  logic       vilo,
  input  logic       vihi,
  input  logic [5:0] read_ratio,
  output logic       en,
  output logic       pfden,
  output logic       rstb,
  output logic       fup,
  output logic       fdn,
  output logic       kup,
  output logic       kdn,
  output logic       hold,
  output logic       flagm,
  output logic [3:0] pcode,
  output logic [3:0] icode,
  output logic [3:0] band,
  output logic [2:0] divn,
  output logic [1:0] divk,
  output logic       cal_done,
  output logic       cal_fail,
  output logic       locked,
  output logic       refused,
  output logic [5:0] ratio,
  output logic [18:0] read_entry
);

  localparam int ENTRIES = RATIO_HIGH - RATIO_LOW + 1;
  localparam int PART_WINDOW = INTEGRAL_WINDOW / INTEGRAL_PARTS;

  // Integral target arithmetic
  localparam int COUNT_BITS = 10;
  localparam int FIELD_BITS = 11;
  localparam int GAIN_BITS = COUNT_BITS + FIELD_BITS;
  localparam int TARGET_BITS = 2 * GAIN_BITS - GAIN_SHIFT;
  localparam int BIN_EDGES = 15;

  typedef enum logic [2:0] {ST_START, ST_CAL, ST_CLOSE, ST_RUN, ST_STOP} state_t;
  typedef enum logic [3:0] {
    CAL_BAND, CAL_NEIGHBOUR, CAL_KICK_MEASURE, CAL_GAIN_A, CAL_GAIN_B, CAL_GAIN_C,
    CAL_INT_A, CAL_INT_B, CAL_INT_C, CAL_PICK, CAL_KICK, CAL_FLAGS
  } step_t;

  // The pick compares one ICODE bin edge a cycle and must be done before the pause ends
  if (PICK_CYCLES < BIN_EDGES + 1) begin : g_pick_check
    $error("PICK_CYCLES (%0d) leaves no room for %0d bin edges", PICK_CYCLES, BIN_EDGES);
  end

  // Kick trials, the longest kick's slot with the closing count, and the longest read must fit their registers
  localparam int LONGEST_KICK = KICK_UP_LIMIT + CENTRE_HALVES;
  if (KICK_UP_LIMIT > 30 || KICK_DOWN_LIMIT > 15 || (LONGEST_KICK + 2) / 2 + 1 > 14 || KICK_SLOT > 14
      || FLAG_SLOT + (LONGEST_KICK - READ_REACH + 1) / 2 > 15) begin : g_kick_check
    $error("kick limits %0d and %0d do not fit the slot, close and read registers", KICK_UP_LIMIT,
           KICK_DOWN_LIMIT);
  end

  // Half cycles of a signed kick
  function automatic logic [4:0] kick_halves(input logic signed [5:0] kick);
    return kick < 6'sd0 ? 5'(-kick) : 5'(kick);
  endfunction

  // Slot that parks the band until a cycle after the kick has ended
  function automatic logic [3:0] kick_slot(input logic signed [5:0] kick);
    logic [4:0] needed;
    needed = 5'((6'(kick_halves(kick)) + 6'd2) >> 1) + 5'd1;
    return needed > 5'(KICK_SLOT) ? 4'(needed) : 4'(KICK_SLOT);
  endfunction

  // Delay of a read's end behind a reach longer than READ_REACH
  function automatic logic [3:0] read_delay(input logic signed [5:0] kick);
    return kick_halves(kick) > 5'(READ_REACH) ? 4'((kick_halves(kick) - 5'(READ_REACH) + 5'd1) >> 1) : 4'd0;
  endfunction

  // FB cycle counter in the FB domain
  logic [3:0] fb_binary, fb_gray;

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) begin
      fb_binary <= '0;
      fb_gray <= '0;
    end else begin
      fb_binary <= fb_binary + 4'd1;
      fb_gray <= (fb_binary + 4'd1) ^ ((fb_binary + 4'd1) >> 1);
    end

  // Gray count and VI flags into the REF domain
  // fb_step counts the FB edges of the REF cycle two cycles back, so a window opened at a rising edge counts
  // from two cycles before it. The model of the calibration counts the same way.
  logic [3:0] gray_meta, gray_sync, fb_seen;
  logic [1:0] flag_meta, flag_sync;
  logic [2:0] req_sync;
  logic [3:0] fb_now, fb_step;
  logic flag_any;

  assign fb_now = gray_sync ^ (gray_sync >> 1) ^ (gray_sync >> 2) ^ (gray_sync >> 3);
  assign fb_step = fb_now - fb_seen;
  assign flag_any = flag_sync[0] | flag_sync[1];

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
      fb_seen <= '0;
      flag_meta <= '0;
      flag_sync <= '0;
      req_sync <= '0;
    end else begin
      gray_meta <= fb_gray;
      gray_sync <= gray_meta;
      fb_seen <= fb_now;
      flag_meta <= {vihi, vilo};
      flag_sync <= flag_meta;
      req_sync <= {req_sync[1:0], req};
    end

  // Code table
  logic [3:0] table_band [ENTRIES];
  logic [3:0] table_pcode [ENTRIES];
  logic [3:0] table_icode [ENTRIES];
  logic signed [5:0] table_kick [ENTRIES];
  logic [ENTRIES-1:0] table_valid;

  // Controller state
  state_t state;
  step_t step;
  logic [8:0] start_cycle;
  logic [5:0] cal_ratio;
  logic [10:0] op_cycle;
  logic [10:0] op_window;
  logic [1:0] op_hold_cycles;
  logic op_hold_all;
  logic [3:0] op_slot;
  logic op_park;
  logic op_force_down;
  logic signed [5:0] op_kick;
  logic op_read;
  logic [3:0] op_band;
  logic [3:0] op_icode;
  logic counting;
  logic [11:0] window_count;

  logic [3:0] search_band, search_bit;
  logic search_kept;
  logic [11:0] search_count;
  logic [3:0] chosen_band;
  logic upward;
  logic [3:0] found_pcode, found_icode;
  logic pcode_fits, icode_fits_high, icode_fits_low, first_reached, flags_at_lock;
  logic [COUNT_BITS-1:0] gain_count, integral_count;
  logic [GAIN_BITS-1:0] gain, square_high, square_low;
  logic [4:0] square_left, pick_edge;
  logic gain_load, picking;
  logic [4:0] kick_low, kick_high, kick_trial;
  logic [11:0] residual_count, kick_low_count, kick_high_count;
  logic galloping;
  logic [11:0] count_a, count_b, part_sum, part_total;
  logic [1:0] part;
  logic last_part;
  logic signed [5:0] centred, centred_kick;
  logic [4:0] reach, first_reach;
  logic signed [5:0] final_kick;
  logic final_reached;
  logic [1:0] flag_read;
  logic flagged;

  // Walk, request and lock state
  logic [5:0] present, target, pending_ratio;
  logic pending;
  logic [5:0] walk_cycle;
  logic stepping;
  logic [3:0] close_cycle;
  logic [7:0] lock_cycle;
  logic [11:0] lock_count;
  logic [2:0] good_windows;
  logic flag_seen, flag_held;

  // Pins from the REF rising edge
  logic [5:0] ratio_p;
  logic [3:0] pcode_p, icode_p;
  logic hold_cal, hold_half_p, hold_half_n;
  logic cal_fdn;
  logic kick_start, kick_up;
  logic [4:0] kick_magnitude;

  // Pins from the REF falling edge
  logic [3:0] kick_left;
  logic kick_odd, kick_on, kick_up_n, kick_cut;

  // Next operation
  step_t n_step;
  logic [5:0] n_ratio;
  logic [3:0] n_band;
  logic [10:0] n_window;
  logic [1:0] n_hold_cycles;
  logic n_hold_all;
  logic [3:0] n_slot;
  logic n_park;
  logic n_force_down;
  logic signed [5:0] n_kick;
  logic n_read;
  logic [3:0] n_icode;
  logic n_start_op, n_finish;
  logic [10:0] lead, op_last, n_lead, n_offset;

  // Decision inputs
  logic op_done, crossed, kept;
  logic [4:0] n_kick_low, n_kick_high;
  logic n_galloping, kick_done;
  logic [4:0] next_trial, kick_found, kick_limit;
  logic [11:0] n_low_count, n_high_count, low_distance, high_distance;
  logic [3:0] neighbour_band, best_band;
  logic [11:0] fast_count, slow_count, best_count, n_residual;
  logic n_upward;
  logic [11:0] third_count;
  logic signed [13:0] three_count;
  logic [COUNT_BITS-1:0] three_clamped;
  logic [3:0] pcode_pick;
  logic pcode_in;
  logic [11:0] window_total;
  logic signed [5:0] highest_reach, lowest_reach, farthest_reach, below_centre, first_below;

  assign lead = (op_hold_all ? 11'd0 : 11'(op_hold_cycles)) + 11'(op_slot) + 11'(SETTLE_CYCLES);
  assign op_last = step == CAL_PICK ? 11'(PICK_CYCLES - 1) : lead + op_window;
  assign op_done = state == ST_CAL && op_cycle == op_last;
  assign kept = window_count >= 12'(BAND_WINDOW);
  assign crossed = upward ? window_count >= 12'(KICK_WINDOW) : window_count < 12'(KICK_WINDOW);
  assign neighbour_band = kept ? op_band + 4'd1 : search_band;
  assign fast_count = search_kept ? search_count : window_count;
  assign slow_count = search_kept ? window_count : search_count;
  // Keep the slower band unless the faster one's excess is at most 1/NEIGHBOUR_WEIGHT of the slower one's shortfall
  assign best_band = 15'(NEIGHBOUR_WEIGHT * fast_count) + 15'(slow_count) > 15'((NEIGHBOUR_WEIGHT + 1) * BAND_WINDOW)
                     ? search_band + 4'd1 : search_band;
  assign best_count = best_band == search_band ? fast_count : slow_count;
  assign part_total = part_sum + window_count;
  assign last_part = part == 2'(INTEGRAL_PARTS - 1);
  assign centred = (upward ? $signed({1'b0, kick_found}) : -$signed({1'b0, kick_found})) + 6'(CENTRE_HALVES);

  // Direction of the first kick search, from the band search's residual
  assign n_residual = step == CAL_NEIGHBOUR ? best_count : window_count;
  assign n_upward = n_residual < 12'(BAND_WINDOW);

  // Three-window count A + C - 2B of the gain windows or the integral windows
  assign third_count = step == CAL_GAIN_C ? window_count : part_total;
  assign three_count = $signed({2'b0, count_a}) + $signed({2'b0, third_count}) - $signed({1'b0, count_b, 1'b0});

  // Clamp it to the multiplier's input
  always_comb begin
    if (three_count < 14'sd0) three_clamped = '0;
    else if (three_count > 14'sd0 + 14'((1 << COUNT_BITS) - 1)) three_clamped = '1;
    else three_clamped = COUNT_BITS'(three_count);
  end

  // Farthest kicks of the windows, in half cycles from the preset
  assign below_centre = centred_kick - 6'(NUDGE_HALVES);
  assign first_below = upward ? 6'sd0 : -$signed({1'b0, first_reach});
  assign highest_reach = centred_kick > 6'sd0 ? centred_kick : 6'sd0;
  assign farthest_reach = upward ? $signed({1'b0, reach}) : -$signed({1'b0, reach});

  always_comb begin
    lowest_reach = 6'sd0;
    if (below_centre < lowest_reach) lowest_reach = below_centre;
    if (first_below < lowest_reach) lowest_reach = first_below;
  end

  // Kick search: one half cycle a trial upward; downward, gallop from one and then halve the bracket
  assign kick_limit = upward ? 5'(KICK_UP_LIMIT) : 5'(KICK_DOWN_LIMIT);
  assign n_kick_high = crossed ? kick_trial : kick_high;
  assign n_kick_low = crossed ? kick_low : kick_trial;
  assign n_galloping = galloping && !crossed && kick_trial < 5'd8;
  assign kick_done = upward ? crossed || kick_trial == kick_limit
                            : !n_galloping && n_kick_high - n_kick_low <= 5'd1;
  assign next_trial = upward ? kick_trial + 5'd1 : n_galloping ? kick_trial << 1 : (n_kick_low + n_kick_high) >> 1;

  // Keep the nearer of the bracket's ends
  assign n_low_count = crossed ? kick_low_count : window_count;
  assign n_high_count = crossed ? window_count : kick_high_count;
  assign low_distance = n_low_count >= 12'(KICK_WINDOW) ? n_low_count - 12'(KICK_WINDOW)
                                                        : 12'(KICK_WINDOW) - n_low_count;
  assign high_distance = n_high_count >= 12'(KICK_WINDOW) ? n_high_count - 12'(KICK_WINDOW)
                                                          : 12'(KICK_WINDOW) - n_high_count;
  assign kick_found = n_kick_high <= kick_limit && high_distance < low_distance ? n_kick_high : n_kick_low;

  // PCODE bins
  always_comb begin
    pcode_pick = '0;
    for (int k = 1; k < 16; k++)
      if (three_count < $signed(14'(PCODE_EDGES[FIELD_BITS * k +: FIELD_BITS]))) pcode_pick = pcode_pick + 4'd1;
    pcode_in = three_count >= $signed(14'(PCODE_EDGES[FIELD_BITS * 16 +: FIELD_BITS]))
               && three_count <= $signed(14'(PCODE_EDGES[0 +: FIELD_BITS]));
  end

  // Shared multiplier: G from the proportional count, then the integral count against each ICODE bin edge
  logic [FIELD_BITS-1:0] weight, factor, multiplier_field;
  logic [4:0] factor_edge;
  logic [COUNT_BITS-1:0] multiplier_count;
  logic [GAIN_BITS-1:0] product;
  logic [TARGET_BITS-1:0] target_gain;
  logic [GAIN_BITS:0] square_sum;
  logic below_target, above_target;

  assign weight = PCODE_WEIGHTS[FIELD_BITS * found_pcode +: FIELD_BITS];
  assign factor_edge = pick_edge > 5'd16 ? 5'd0 : pick_edge;
  assign factor = ICODE_FACTORS[FIELD_BITS * factor_edge +: FIELD_BITS];
  assign multiplier_count = picking ? integral_count : gain_count;
  assign multiplier_field = picking ? factor : weight;
  assign product = GAIN_BITS'(multiplier_count) * GAIN_BITS'(multiplier_field);

  // G squared, one bit of G a cycle
  assign target_gain = TARGET_BITS'({square_high, square_low} >> GAIN_SHIFT);
  assign square_sum = {1'b0, square_high} + (square_low[0] ? {1'b0, gain} : '0);
  assign below_target = (TARGET_BITS + 1)'(product) < (TARGET_BITS + 1)'(target_gain);
  assign above_target = (TARGET_BITS + 1)'(product) > (TARGET_BITS + 1)'(target_gain);

  // Next calibration operation
  always_comb begin
    n_step = step;
    n_ratio = cal_ratio;
    n_band = op_band;
    n_window = op_window;
    n_hold_cycles = op_hold_cycles;
    n_hold_all = op_hold_all;
    n_slot = op_slot;
    n_park = op_park;
    n_force_down = op_force_down;
    n_kick = op_kick;
    n_read = op_read;
    n_icode = op_icode;
    n_start_op = 1'b0;
    n_finish = 1'b0;

    if (state == ST_START && start_cycle == 9'(BIAS_CYCLES + DIVIDER_CYCLES)) begin
      n_start_op = 1'b1;
      n_step = CAL_BAND;
      n_ratio = 6'(CAL_LOW);
      n_band = 4'd8;
      n_window = 11'(BAND_WINDOW);
      n_hold_all = 1'b1;
      n_hold_cycles = '0;
      n_slot = '0;
      n_park = 1'b0;
      n_force_down = 1'b0;
      n_kick = '0;
      n_read = 1'b0;
      n_icode = 4'(ICODE_MEASURE);
    end else if (op_done) begin
      n_start_op = 1'b1;
      n_hold_all = 1'b1;
      n_hold_cycles = '0;
      n_slot = '0;
      n_park = 1'b0;
      n_force_down = 1'b0;
      n_kick = '0;
      n_read = 1'b0;
      n_icode = 4'(ICODE_MEASURE);
      n_band = chosen_band;
      case (step)
        CAL_BAND: begin
          if (search_bit != 4'd1) begin
            n_band = (kept ? op_band : search_band) | (search_bit >> 1);
            n_window = 11'(BAND_WINDOW);
          end else if (kept && op_band == 4'd15) begin
            n_step = CAL_KICK_MEASURE;
            n_band = 4'd15;
          end else begin
            n_step = CAL_NEIGHBOUR;
            n_band = neighbour_band;
            n_window = 11'(BAND_WINDOW);
          end
        end
        CAL_NEIGHBOUR: begin
          n_step = CAL_KICK_MEASURE;
          n_band = best_band;
        end
        CAL_KICK_MEASURE, CAL_KICK: begin
          n_hold_all = 1'b0;
          n_hold_cycles = 2'(HOLD_CYCLES);
          n_slot = 4'(KICK_SLOT);
          n_window = 11'(KICK_WINDOW);
          n_park = upward;
          n_icode = step == CAL_KICK ? found_icode : 4'(ICODE_MEASURE);
          if (!kick_done) begin
            n_kick = upward ? $signed({1'b0, next_trial}) : -$signed({1'b0, next_trial});
          end else if (step == CAL_KICK_MEASURE) begin
            n_step = CAL_GAIN_A;
            n_kick = centred - 6'(CENTRE_HALVES);
            n_park = n_kick > 6'sd0;
            n_window = 11'(GAIN_WINDOW);
          end else begin
            n_step = CAL_FLAGS;
            n_slot = 4'(FLAG_SLOT);
            n_window = '0;
            n_band = 4'(BAND_PARK);
            n_park = 1'b0;
            n_icode = 4'(ICODE_MEASURE);
            n_kick = highest_reach;
            n_read = 1'b1;
          end
        end

        // Flags at the read taps, at the highest and lowest windows at ICODE 0, then at the farthest trial at the
        // stored code
        CAL_FLAGS: begin
          if (flag_read != 2'd2) begin
            n_hold_all = 1'b0;
            n_hold_cycles = 2'(HOLD_CYCLES);
            n_slot = 4'(FLAG_SLOT);
            n_window = '0;
            n_band = 4'(BAND_PARK);
            n_read = 1'b1;
            if (flag_read == 2'd0) begin
              n_kick = lowest_reach;
            end else begin
              n_kick = farthest_reach;
              n_icode = found_icode;
            end
          end else if (cal_ratio != 6'(CAL_HIGH)) begin
            n_step = CAL_BAND;
            n_ratio = cal_ratio + 6'd1;
            n_band = 4'd8;
            n_window = 11'(BAND_WINDOW);
          end else begin
            n_start_op = 1'b0;
            n_finish = 1'b1;
          end
        end
        // Proportional windows at the lock point, FDN in B alone
        CAL_GAIN_A, CAL_GAIN_B, CAL_GAIN_C: begin
          n_hold_all = 1'b0;
          n_hold_cycles = 2'(HOLD_CYCLES);
          n_slot = 4'(KICK_SLOT);
          n_window = 11'(GAIN_WINDOW);
          n_kick = op_kick;
          n_force_down = step == CAL_GAIN_A;
          if (step == CAL_GAIN_A) begin
            n_step = CAL_GAIN_B;
          end else if (step == CAL_GAIN_B) begin
            n_step = CAL_GAIN_C;
          end else begin
            n_step = CAL_INT_A;
            n_kick = centred_kick;
            n_window = 11'(PART_WINDOW);
          end
          n_park = n_kick > 6'sd0;
        end

        CAL_INT_A, CAL_INT_B: begin
          n_hold_all = 1'b0;
          n_hold_cycles = 2'(HOLD_CYCLES);
          n_slot = 4'(KICK_SLOT);
          n_window = 11'(PART_WINDOW);
          n_kick = op_kick;
          if (last_part && step == CAL_INT_A) begin
            n_step = CAL_INT_B;
            n_kick = centred_kick - 6'(NUDGE_HALVES);
          end
          if (last_part && step == CAL_INT_B) begin
            n_step = CAL_INT_C;
            n_kick = centred_kick;
          end
          n_park = n_kick > 6'sd0;
        end
        CAL_INT_C: begin
          n_hold_all = 1'b0;
          n_hold_cycles = 2'(HOLD_CYCLES);
          n_slot = 4'(KICK_SLOT);
          if (last_part) begin
            n_step = CAL_PICK;
            n_hold_all = 1'b1;
            n_hold_cycles = '0;
            n_slot = '0;
            n_window = '0;
          end else begin
            n_window = 11'(PART_WINDOW);
            n_kick = op_kick;
            n_park = op_kick > 6'sd0;
          end
        end
        // Kick search at the picked ICODE after the pause
        CAL_PICK: begin
          n_step = CAL_KICK;
          n_hold_all = 1'b0;
          n_hold_cycles = 2'(HOLD_CYCLES);
          n_slot = 4'(KICK_SLOT);
          n_window = 11'(KICK_WINDOW);
          n_park = upward;
          n_kick = upward ? 6'sd1 : -6'sd1;
          n_icode = found_icode;
        end
        default: ;
      endcase

      // First trial of the kick search at the measuring code
      if (n_step == CAL_KICK_MEASURE && step != CAL_KICK_MEASURE) begin
        n_hold_all = 1'b0;
        n_hold_cycles = 2'(HOLD_CYCLES);
        n_slot = 4'(KICK_SLOT);
        n_window = 11'(KICK_WINDOW);
        n_park = n_upward;
        n_kick = n_upward ? 6'sd1 : -6'sd1;
      end

      // Lengthen a read's lead-in behind a long reach, and any kick's slot until a cycle after the kick
      if (n_read) n_slot = 4'(FLAG_SLOT) + read_delay(n_kick);
      else if (n_kick != 6'sd0 && kick_slot(n_kick) > n_slot) n_slot = kick_slot(n_kick);
    end
  end

  assign n_lead = (n_hold_all ? 11'd0 : 11'(n_hold_cycles)) + 11'(n_slot) + 11'(SETTLE_CYCLES);
  assign n_offset = n_start_op ? 11'd0 : op_cycle + 11'd1;

  // Table indices
  logic [5:0] next_present;
  logic [4:0] cal_index, present_index, next_index, read_index;

  assign next_present = present < target ? present + 6'd1 : present - 6'd1;
  assign cal_index = 5'(cal_ratio - 6'(RATIO_LOW));
  assign present_index = 5'(present - 6'(RATIO_LOW));
  assign next_index = 5'(next_present - 6'(RATIO_LOW));
  assign read_index = 5'(read_ratio - 6'(RATIO_LOW));

  // Ratios that calibration visits
  logic [ENTRIES-1:0] calibrated;

  for (genvar r = 0; r < ENTRIES; r++) begin : g_calibrated
    assign calibrated[r] = r + RATIO_LOW >= CAL_LOW && r + RATIO_LOW <= CAL_HIGH;
  end

  // Lowest valid ratio, where the loop closes
  logic [4:0] lowest_index;
  logic any_valid;

  always_comb begin
    lowest_index = '0;
    any_valid = 1'b0;
    for (int r = ENTRIES - 1; r >= 0; r--)
      if (table_valid[r]) begin
        lowest_index = 5'(r);
        any_valid = 1'b1;
      end
  end

  // Request path check
  logic path_ok;
  logic [5:0] path_low, path_high;

  always_comb begin
    path_low = pending_ratio < present ? pending_ratio : present;
    path_high = pending_ratio < present ? present : pending_ratio;
    path_ok = pending_ratio >= 6'(RATIO_LOW) && pending_ratio <= 6'(RATIO_HIGH);
    for (int r = 0; r < ENTRIES; r++)
      if (6'(r + RATIO_LOW) >= path_low && 6'(r + RATIO_LOW) <= path_high && !table_valid[r]) path_ok = 1'b0;
  end

  // Lock window total with this cycle's FB edges
  assign window_total = lock_count + 12'(fb_step);

  // Sequencer on the REF rising edge
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      state <= ST_START;
      step <= CAL_BAND;
      start_cycle <= '0;
      cal_ratio <= 6'(RATIO_LOW);
      op_cycle <= '0;
      op_window <= '0;
      op_hold_cycles <= '0;
      op_hold_all <= 1'b1;
      op_slot <= '0;
      op_park <= 1'b0;
      op_force_down <= 1'b0;
      op_kick <= '0;
      op_read <= 1'b0;
      op_band <= 4'(BAND_PARK);
      op_icode <= 4'(ICODE_MEASURE);
      counting <= 1'b0;
      window_count <= '0;
      search_band <= '0;
      search_bit <= 4'd8;
      search_kept <= 1'b0;
      search_count <= '0;
      chosen_band <= '0;
      upward <= 1'b0;
      found_pcode <= '0;
      found_icode <= '0;
      pcode_fits <= 1'b0;
      icode_fits_high <= 1'b0;
      icode_fits_low <= 1'b0;
      gain_count <= '0;
      integral_count <= '0;
      gain <= '0;
      square_high <= '0;
      square_low <= '0;
      square_left <= '0;
      pick_edge <= '0;
      gain_load <= 1'b0;
      picking <= 1'b0;
      first_reached <= 1'b0;
      flags_at_lock <= 1'b0;
      kick_low <= '0;
      kick_high <= 5'(KICK_DOWN_LIMIT + 1);
      kick_trial <= 5'd1;
      galloping <= 1'b1;
      residual_count <= '0;
      kick_low_count <= '0;
      kick_high_count <= '0;
      count_a <= '0;
      count_b <= '0;
      part <= '0;
      part_sum <= '0;
      centred_kick <= '0;
      reach <= '0;
      first_reach <= '0;
      final_kick <= '0;
      final_reached <= 1'b0;
      flag_read <= '0;
      flagged <= 1'b0;
      for (int r = 0; r < ENTRIES; r++) begin
        table_band[r] <= '0;
        table_pcode[r] <= '0;
        table_icode[r] <= '0;
        table_kick[r] <= '0;
      end
      table_valid <= '0;
      present <= 6'(RATIO_LOW);
      target <= 6'(RATIO_LOW);
      pending_ratio <= 6'(RATIO_LOW);
      pending <= 1'b0;
      walk_cycle <= '0;
      stepping <= 1'b0;
      close_cycle <= '0;
      lock_cycle <= '0;
      lock_count <= '0;
      good_windows <= '0;
      flag_seen <= 1'b0;
      flag_held <= 1'b1;
      locked <= 1'b0;
      refused <= 1'b0;
      cal_done <= 1'b0;
      cal_fail <= 1'b0;
      en <= 1'b0;
      rstb <= 1'b0;
      pfden <= 1'b0;
      ratio_p <= 6'(RATIO_LOW);
      pcode_p <= 4'(PCODE_MEASURE);
      icode_p <= 4'(ICODE_MEASURE);
      band <= 4'(BAND_PARK);
      hold_cal <= 1'b1;
      flagm <= 1'b0;
      hold_half_p <= 1'b0;
      cal_fdn <= 1'b0;
      kick_start <= 1'b0;
      kick_up <= 1'b0;
      kick_magnitude <= '0;
      kick_cut <= 1'b0;
    end else begin
      kick_start <= 1'b0;
      hold_half_p <= 1'b0;
      kick_cut <= kick_on && kick_odd && kick_left == 4'd1;

      // Requests wait for the end of calibration
      if (req_sync[2] != req_sync[1]) begin
        pending <= 1'b1;
        pending_ratio <= ratio_req;
      end

      // Start-up: bias, then the divider out of reset
      if (state == ST_START) begin
        start_cycle <= start_cycle + 9'd1;
        en <= 1'b1;
        if (start_cycle == 9'(BIAS_CYCLES)) rstb <= 1'b1;
        if (n_start_op) state <= ST_CAL;
      end

      // Calibration operations: lead-in, then the window
      if (n_start_op || (state == ST_CAL && !n_finish)) begin
        op_cycle <= n_offset;
        step <= n_step;
        cal_ratio <= n_ratio;
        op_band <= n_band;
        op_window <= n_window;
        op_hold_cycles <= n_hold_cycles;
        op_hold_all <= n_hold_all;
        op_slot <= n_slot;
        op_park <= n_park;
        op_force_down <= n_force_down;
        op_kick <= n_kick;
        op_read <= n_read;
        op_icode <= n_icode;
        ratio_p <= n_ratio;
        icode_p <= n_icode;
        pcode_p <= 4'(PCODE_MEASURE);
        hold_cal <= n_hold_all || n_offset < 11'(n_hold_cycles);
        flagm <= n_read;
        band <= n_park && n_offset < 11'(n_hold_cycles) + 11'(n_slot) ? 4'(BAND_PARK) : n_band;
        cal_fdn <= n_force_down;
        counting <= n_offset >= n_lead && n_offset < n_lead + n_window;
        if (n_kick != 6'sd0 && n_offset == 11'(n_hold_all ? 2'd0 : n_hold_cycles)) begin
          kick_start <= 1'b1;
          kick_up <= n_kick > 6'sd0;
          kick_magnitude <= n_kick < 6'sd0 ? 5'(-n_kick) : 5'(n_kick);
        end
        if (n_offset == n_lead) window_count <= '0;
        else if (counting) window_count <= window_count + 12'(fb_step);
      end

      // Decisions at the end of each window
      if (op_done) begin
        case (step)
          CAL_BAND: begin
            if (kept) search_band <= op_band;
            search_bit <= search_bit >> 1;
            search_kept <= kept;
            search_count <= window_count;
            if (search_bit == 4'd1 && kept && op_band == 4'd15) chosen_band <= 4'd15;
          end
          CAL_NEIGHBOUR: chosen_band <= best_band;
          CAL_KICK_MEASURE, CAL_KICK: begin
            kick_low <= n_kick_low;
            kick_high <= n_kick_high;
            galloping <= n_galloping;
            kick_trial <= next_trial;
            kick_low_count <= n_low_count;
            kick_high_count <= n_high_count;
            if (kick_trial > reach) reach <= kick_trial;
            if (kick_done && step == CAL_KICK_MEASURE) begin
              centred_kick <= centred;
              first_reached <= n_kick_low < kick_limit;
              first_reach <= kick_trial > reach ? kick_trial : reach;
            end
            if (kick_done && step == CAL_KICK) begin
              final_kick <= upward ? $signed({1'b0, kick_found}) : -$signed({1'b0, kick_found});
              final_reached <= n_kick_low < kick_limit;
              flag_read <= '0;
              flagged <= 1'b0;
              search_band <= '0;
              search_bit <= 4'd8;
            end
          end
          CAL_FLAGS: begin
            flag_read <= flag_read + 2'd1;
            flagged <= flagged | flag_any;
            if (flag_read == 2'd2) begin
              table_band[cal_index] <= chosen_band;
              table_pcode[cal_index] <= found_pcode;
              table_icode[cal_index] <= found_icode;
              table_kick[cal_index] <= final_kick;
              table_valid[cal_index] <= pcode_fits && icode_fits_high && icode_fits_low && first_reached
                                        && final_reached && !flags_at_lock && !flagged && !flag_any;
              if (n_finish) begin
                state <= ST_CLOSE;
                close_cycle <= '0;
                hold_cal <= 1'b0;
                flagm <= 1'b0;
                cal_fdn <= 1'b0;
                counting <= 1'b0;
              end
            end
          end
          CAL_GAIN_A: count_a <= window_count;
          CAL_GAIN_B: count_b <= window_count;
          CAL_GAIN_C: begin
            found_pcode <= pcode_pick;
            pcode_fits <= pcode_in;
            gain_count <= three_clamped;
            gain_load <= 1'b1;
          end
          CAL_INT_A, CAL_INT_B: begin
            part <= last_part ? 2'd0 : part + 2'd1;
            part_sum <= last_part ? 12'd0 : part_total;
            if (last_part && step == CAL_INT_A) begin
              count_a <= part_total;
              flags_at_lock <= flag_any;
            end
            if (last_part && step == CAL_INT_B) count_b <= part_total;
          end
          CAL_INT_C: begin
            part <= last_part ? 2'd0 : part + 2'd1;
            part_sum <= last_part ? 12'd0 : part_total;
            if (last_part) begin
              integral_count <= three_clamped;
              found_icode <= '0;
              pick_edge <= 5'd1;
              picking <= 1'b1;
            end
          end
          default: ;
        endcase

        // Start the first kick search once the band is chosen
        if (n_step == CAL_KICK_MEASURE && step != CAL_KICK_MEASURE) begin
          upward <= n_upward;
          residual_count <= n_residual;
          kick_low_count <= n_residual;
          kick_high_count <= n_residual;
          kick_low <= '0;
          kick_high <= n_upward ? 5'(KICK_UP_LIMIT + 1) : 5'(KICK_DOWN_LIMIT + 1);
          kick_trial <= 5'd1;
          galloping <= !n_upward;
          reach <= '0;
        end

        // Start the final kick search after the integral windows
        if (step == CAL_INT_C && last_part) begin
          kick_low_count <= residual_count;
          kick_high_count <= residual_count;
          kick_low <= '0;
          kick_high <= kick_limit + 5'd1;
          kick_trial <= 5'd1;
          galloping <= !upward;
          reach <= '0;
        end
      end

      // Form G, then square it
      if (gain_load) begin
        gain_load <= 1'b0;
        gain <= product;
        square_high <= '0;
        square_low <= product;
        square_left <= 5'(GAIN_BITS);
      end else if (square_left != 5'd0) begin
        square_high <= square_sum[GAIN_BITS:1];
        square_low <= {square_sum[0], square_low[GAIN_BITS-1:1]};
        square_left <= square_left - 5'd1;
      end

      // Pick ICODE one bin edge a cycle: edges 1 to 15 count, then the outer edges 16 and 0 bound the bins
      if (picking) begin
        pick_edge <= pick_edge + 5'd1;
        if (pick_edge <= 5'(BIN_EDGES) && below_target) found_icode <= found_icode + 4'd1;
        if (pick_edge == 5'd16) icode_fits_high <= !below_target;
        if (pick_edge == 5'd17) begin
          icode_fits_low <= !above_target;
          picking <= 1'b0;
        end
      end

      // Close the loop at the lowest valid ratio
      if (state == ST_CLOSE) begin
        close_cycle <= close_cycle + 4'd1;
        if (close_cycle == 4'd0) begin
          cal_fail <= (table_valid & calibrated) != calibrated;
          if (!any_valid) state <= ST_STOP;
          present <= 6'(lowest_index) + 6'(RATIO_LOW);
          target <= 6'(lowest_index) + 6'(RATIO_LOW);
          ratio_p <= 6'(lowest_index) + 6'(RATIO_LOW);
          pcode_p <= table_pcode[lowest_index];
          icode_p <= table_icode[lowest_index];
          walk_cycle <= '0;
        end
        if (close_cycle == 4'd1) begin
          band <= table_band[lowest_index];
          hold_half_p <= 1'b1;
          if (table_kick[lowest_index] != 6'sd0) begin
            kick_start <= 1'b1;
            kick_up <= table_kick[lowest_index] > 6'sd0;
            kick_magnitude <= table_kick[lowest_index] < 6'sd0 ? 5'(-table_kick[lowest_index])
                                                               : 5'(table_kick[lowest_index]);
          end
        end
        if (close_cycle == kick_slot(table_kick[lowest_index]) + 4'd1) begin
          pfden <= 1'b1;
          cal_done <= 1'b1;
          state <= ST_RUN;
        end
        if (close_cycle != 4'd0) walk_cycle <= walk_cycle + 6'd1;
      end

      // Requests, one ratio a step
      if (state == ST_RUN) begin
        if (walk_cycle != 6'(WALK_CYCLES - 1)) walk_cycle <= walk_cycle + 6'd1;
        if (pending && !(req_sync[2] != req_sync[1])) begin
          pending <= 1'b0;
          if (path_ok) begin
            target <= pending_ratio;
            refused <= 1'b0;
          end else begin
            refused <= 1'b1;
          end
        end
        if (stepping) begin
          stepping <= 1'b0;
          if (table_band[present_index] != band) begin
            band <= table_band[present_index];
            hold_half_p <= 1'b1;
            if (table_kick[present_index] != 6'sd0) begin
              kick_start <= 1'b1;
              kick_up <= table_kick[present_index] > 6'sd0;
              kick_magnitude <= table_kick[present_index] < 6'sd0
                                ? 5'(-table_kick[present_index])
                                : 5'(table_kick[present_index]);
            end
          end
        end else if (walk_cycle == 6'(WALK_CYCLES - 1) && present != target) begin
          stepping <= 1'b1;
          walk_cycle <= '0;
          present <= next_present;
          ratio_p <= next_present;
          pcode_p <= table_pcode[next_index];
          icode_p <= table_icode[next_index];
        end
      end

      // Lock: four windows within one count and no VI flag; loss on two counts or a flag held a window
      if (state != ST_RUN || (walk_cycle == 6'(WALK_CYCLES - 1) && present != target && !stepping)) begin
        lock_cycle <= '0;
        lock_count <= '0;
        good_windows <= '0;
        flag_seen <= 1'b0;
        flag_held <= 1'b1;
        locked <= 1'b0;
      end else if (lock_cycle == 8'(LOCK_WINDOW - 1)) begin
        lock_cycle <= '0;
        lock_count <= '0;
        flag_seen <= 1'b0;
        flag_held <= 1'b1;
        if ((window_total > 12'(LOCK_WINDOW + 1)) || (window_total + 12'd1 < 12'(LOCK_WINDOW))
            || (flag_held && flag_any)) begin
          good_windows <= '0;
          locked <= 1'b0;
        end else if (flag_seen || flag_any) begin
          good_windows <= '0;
        end else begin
          if (good_windows != 3'(LOCK_WINDOWS)) good_windows <= good_windows + 3'd1;
          if (good_windows == 3'(LOCK_WINDOWS - 1)) locked <= 1'b1;
        end
      end else begin
        lock_cycle <= lock_cycle + 8'd1;
        lock_count <= window_total;
        flag_seen <= flag_seen | flag_any;
        flag_held <= flag_held & flag_any;
      end
    end

  // Codes and kicks on the REF falling edge
  // A kick of n half cycles holds kick_on for n/2 whole cycles from a falling edge, rounded up, and kick_cut
  // drops the last half of an odd count at the rising edge.
  always_ff @(negedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      divn <= 3'(RATIO_LOW / 4 - 1);
      divk <= 2'(RATIO_LOW % 4);
      pcode <= 4'(PCODE_MEASURE);
      icode <= 4'(ICODE_MEASURE);
      hold_half_n <= 1'b0;
      kick_left <= '0;
      kick_odd <= 1'b0;
      kick_on <= 1'b0;
      kick_up_n <= 1'b0;
    end else begin
      divn <= 3'(ratio_p / 6'd4 - 6'd1);
      divk <= ratio_p[1:0];
      pcode <= pcode_p;
      icode <= icode_p;
      hold_half_n <= hold_half_p;
      if (kick_start) begin
        kick_left <= 4'((kick_magnitude + 5'd1) >> 1);
        kick_odd <= kick_magnitude[0];
        kick_on <= kick_magnitude != 5'd0;
        kick_up_n <= kick_up;
      end else if (kick_left != 4'd0) begin
        kick_left <= kick_left - 4'd1;
        kick_on <= kick_left > 4'd1;
      end
    end

  // Pins
  // KICK runs on pump_i alone, so VP stays with the detector. pump_p keeps its FUP pin, which nothing here
  // needs, so the port is tied low.
  assign hold = hold_cal | (hold_half_p & ~hold_half_n);
  assign kup = kick_on & ~kick_cut & kick_up_n;
  assign kdn = kick_on & ~kick_cut & ~kick_up_n;
  assign fup = 1'b0;
  assign fdn = cal_fdn;
  assign ratio = present;

  // Register read port
  always_comb begin
    read_entry = '0;
    if (read_ratio >= 6'(RATIO_LOW) && read_ratio <= 6'(RATIO_HIGH))
      read_entry = {table_valid[read_index], table_kick[read_index],
                    table_band[read_index], table_pcode[read_index],
                    table_icode[read_index]};
  end

endmodule
