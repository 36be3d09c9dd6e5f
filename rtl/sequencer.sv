module sequencer #(
  parameter int LEAD_CYCLES  = 80,
  parameter int PHASE_CYCLES = 200,
  parameter int GAP_CYCLES   = 50
) (
  input  logic clk,
  input  logic rst_n,
  input  logic start,
  output logic busy,
  output logic pump_en,
  output logic sink_en,
  output logic source_en,
  output logic ce_high,
  output logic ce_low,
  output logic we_low
);

  typedef enum logic [2:0] {
    IDLE,
    LEAD,
    RELEASE,
    CATHODIC,
    GAP,
    ANODIC,
    OPEN
  } state_t;

  state_t     state, state_next;
  logic [7:0] count, count_next;

  // state sequence
  always_comb begin
    state_next = state;
    count_next = count - 8'd1;
    case (state)
      IDLE: begin
        count_next = count;
        if (start) begin
          state_next = LEAD;
          count_next = 8'(LEAD_CYCLES - 1);
        end
      end
      LEAD:
        if (count == 8'd0) state_next = RELEASE;
      RELEASE: begin
        state_next = CATHODIC;
        count_next = 8'(PHASE_CYCLES - 1);
      end
      CATHODIC:
        if (count == 8'd0) begin
          state_next = GAP;
          count_next = 8'(GAP_CYCLES - 1);
        end
      GAP:
        if (count == 8'd0) begin
          state_next = ANODIC;
          count_next = 8'(PHASE_CYCLES - 1);
        end
      ANODIC:
        if (count == 8'd0) state_next = OPEN;
      OPEN:
        state_next = IDLE;
      default:
        state_next = IDLE;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      count <= 8'd0;
    end else begin
      state <= state_next;
      count <= count_next;
    end
  end

  // registered enables, decoded from the next state so that no output glitches
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy      <= 1'b0;
      pump_en   <= 1'b0;
      sink_en   <= 1'b0;
      source_en <= 1'b0;
      ce_high   <= 1'b0;
      ce_low    <= 1'b1;
      we_low    <= 1'b1;
    end else begin
      busy      <= state_next != IDLE;
      pump_en   <= state_next != IDLE;
      sink_en   <= state_next == CATHODIC;
      source_en <= state_next == ANODIC;
      ce_high   <= state_next == CATHODIC;
      ce_low    <= state_next == IDLE || state_next == LEAD || state_next == ANODIC;
      we_low    <= state_next == IDLE || state_next == LEAD;
    end
  end

endmodule
