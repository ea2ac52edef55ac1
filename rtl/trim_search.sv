`timescale 1ns / 1ps

module trim_search (
    input  logic       trim_clk,
    input  logic       reset_n,
    input  logic       trim_start,
    input  logic       decision,
    input  logic       code_select,
    input  logic [4:0] code_in,
    output logic [4:0] code,
    output logic       trim_mode,
    output logic       strobe,
    output logic       check_high,
    output logic       trim_error
);

  localparam logic [4:0] NominalCode = 5'd12;

  typedef enum logic [2:0] {
    Idle,
    Settle,
    Search,
    EndCheck,
    Done
  } state_t;

  state_t     state;
  logic [4:0] search_code;
  logic [4:0] code_offset;
  logic [4:0] trial_bit;
  logic [4:0] found_code;
  logic       path_on;
  logic       trial_active;
  logic       high_unit;

  // Every flop resets to zero, and the code is held as its difference from nominal. The
  // library needs no set flop, and a d_cosim model that starts in reset, with no reset edge,
  // still starts at the nominal code.
  assign search_code = code_offset ^ NominalCode;

  // code after the decision on the current trial
  assign found_code = (search_code & ~(trial_bit & {5{decision}})) | (trial_bit >> 1);

  // search sequence
  always_ff @(posedge trim_clk or negedge reset_n) begin
    if (!reset_n) begin
      state         <= Idle;
      code_offset   <= '0;
      trial_bit     <= '0;
      trial_active  <= 1'b0;
      path_on       <= 1'b0;
      high_unit     <= 1'b0;
      trim_error    <= 1'b0;
    end else begin
      case (state)
        Idle: begin
          if (trim_start && !code_select) begin
            state      <= Settle;
            path_on    <= 1'b1;
            trim_error <= 1'b0;
          end
        end

        Settle: begin
          state        <= Search;
          code_offset  <= 5'b10000 ^ NominalCode;
          trial_bit    <= 5'b10000;
          trial_active <= 1'b1;
        end

        // a decision of 1 means the sink current is above target, so the trial bit is cleared
        Search: begin
          code_offset <= found_code ^ NominalCode;
          trial_bit   <= trial_bit >> 1;
          if (trial_bit[0]) begin
            if (found_code == 5'd0 || found_code == 5'd31) begin
              state     <= EndCheck;
              high_unit <= (found_code == 5'd31);
            end else begin
              state        <= Done;
              trial_active <= 1'b0;
              path_on      <= 1'b0;
            end
          end
        end

        // One more strobe at the end code. At code 0 the part is past the end if it is still
        // above target. At code 31 the spare unit puts the comparison half a step above code 31,
        // and the part is past the end if it is still below target.
        EndCheck: begin
          state        <= Done;
          trial_active <= 1'b0;
          path_on      <= 1'b0;
          high_unit    <= 1'b0;
          trim_error   <= high_unit ? !decision : decision;
        end

        Done: begin
          if (!trim_start) state <= Idle;
        end

        default: state <= Idle;
      endcase
    end
  end

  // outputs
  assign code = code_select ? code_in : search_code;
  assign trim_mode = path_on && !code_select;
  assign check_high = high_unit && !code_select;

  // The strobe is the low phase of trim_clk in a trial period. trial_active changes only
  // after a rising edge, while the inverted clock already holds the gate low, so the
  // strobe cannot glitch.
  assign strobe = trial_active && !trim_clk && !code_select;

endmodule
