// March C- test controller for the Zebmar macro.
`timescale 1ns / 1ps

module march_cm #(
    parameter int SETTLE_CYCLES = 150,   // TM rising to the first test-mode write
    parameter int WRITE_GAP_CYCLES = 30  // between test-mode writes, at least 1
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        test_mode,
    input  logic        checkerboard,
    output logic        mem_en,
    output logic        mem_we,
    output logic        mem_tm,
    output logic [3:0]  mem_a,
    output logic [15:0] mem_d,
    input  logic [15:0] mem_q,
    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic [3:0]  fail_addr,
    output logic [3:0]  fail_bit
);

  localparam int WAIT_MAX = (SETTLE_CYCLES > WRITE_GAP_CYCLES) ? SETTLE_CYCLES : WRITE_GAP_CYCLES;
  localparam int WAIT_WIDTH = $clog2(WAIT_MAX + 1);

  typedef enum logic [1:0] {
    IDLE,
    RUN,
    DRAIN
  } state_t;

  state_t                  state;
  logic   [           2:0] element;      // 0 to 5 in March order
  logic                    phase;        // second operation of the element
  logic   [           3:0] address;
  logic   [WAIT_WIDTH-1:0] wait_count;   // cycles before the next test-mode write may issue
  logic                    tm_run;
  logic                    checker_run;
  logic                    check_valid;  // a read was latched at the last rising edge
  logic   [           3:0] check_address;
  logic   [          15:0] check_word;

  function automatic logic descends(input logic [2:0] index);
    return (index == 3'd3) || (index == 3'd4);
  endfunction

  function automatic logic [3:0] lowest_set(input logic [15:0] bits);
    logic [3:0] position;
    position = 4'd0;
    for (int i = 15; i >= 0; i--) if (bits[i]) position = 4'(i);
    return position;
  endfunction

  // RESET RELEASE
  // rst_n clears every register at once, and its release reaches them two rising edges later.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // OPERATION DECODE
  logic        single;
  logic        is_write;
  logic        value;
  logic        last_address;
  logic        issue;
  logic [15:0] background;
  logic [15:0] word;

  assign single       = (element == 3'd0) || (element == 3'd5);
  assign is_write     = (element == 3'd0) || phase;
  assign value        = (element == 3'd1 || element == 3'd3) ? phase :
                        (element == 3'd2 || element == 3'd4) ? ~phase : 1'b0;
  assign last_address = descends(element) ? (address == 4'd0) : (address == 4'd15);
  assign background   = checker_run ? (address[0] ? 16'hAAAA : 16'h5555) : 16'h0000;
  assign word         = background ^ {16{value}};
  assign issue        = (state == RUN) && (!is_write || !tm_run || wait_count == '0);

  // SEQUENCE
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state       <= IDLE;
      element     <= 3'd0;
      phase       <= 1'b0;
      address     <= 4'd0;
      wait_count  <= '0;
      tm_run      <= 1'b0;
      checker_run <= 1'b0;
      busy        <= 1'b0;
      done        <= 1'b0;
    end else begin
      case (state)
        IDLE:
        if (start) begin
          state       <= RUN;
          element     <= 3'd0;
          phase       <= 1'b0;
          address     <= 4'd0;
          wait_count  <= test_mode ? WAIT_WIDTH'(SETTLE_CYCLES) : '0;
          tm_run      <= test_mode;
          checker_run <= checkerboard;
          busy        <= 1'b1;
          done        <= 1'b0;
        end

        RUN: begin
          if (issue && is_write && tm_run) wait_count <= WAIT_WIDTH'(WRITE_GAP_CYCLES - 1);
          else if (wait_count != '0) wait_count <= wait_count - 1'b1;

          if (issue) begin
            if (!single && !phase) phase <= 1'b1;
            else begin
              phase <= 1'b0;
              if (!last_address) address <= descends(element) ? address - 4'd1 : address + 4'd1;
              else if (element == 3'd5) state <= DRAIN;
              else begin
                element <= element + 3'd1;
                address <= descends(element + 3'd1) ? 4'd15 : 4'd0;
              end
            end
          end
        end

        // the last read is compared at this edge
        DRAIN: begin
          state <= IDLE;
          busy  <= 1'b0;
          done  <= 1'b1;
        end

        default: state <= IDLE;
      endcase
    end

  // MACRO PINS
  // Driven on the falling edge, so the macro sees half a period of setup and of hold.
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      mem_en <= 1'b0;
      mem_we <= 1'b0;
      mem_tm <= 1'b0;
      mem_a  <= 4'd0;
      mem_d  <= 16'd0;
    end else begin
      mem_en <= issue;
      mem_we <= issue && is_write;
      mem_tm <= tm_run && (state != IDLE);
      if (issue) begin
        mem_a <= address;
        mem_d <= word;
      end
    end

  // READ CHECK
  // Q is valid from the falling edge after a read until just past the next read's rising edge,
  // so the word is compared at the rising edge after the one that latched the read. mem_d
  // carries the expected word on reads.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      check_valid   <= 1'b0;
      check_address <= 4'd0;
      check_word    <= 16'd0;
      fail          <= 1'b0;
      fail_addr     <= 4'd0;
      fail_bit      <= 4'd0;
    end else begin
      check_valid   <= mem_en && !mem_we;
      check_address <= mem_a;
      check_word    <= mem_d;
      if (state == IDLE && start) begin
        fail      <= 1'b0;
        fail_addr <= 4'd0;
        fail_bit  <= 4'd0;
      end else if (check_valid && !fail && mem_q != check_word) begin
        fail      <= 1'b1;
        fail_addr <= check_address;
        fail_bit  <= lowest_set(mem_q ^ check_word);
      end
    end

endmodule
