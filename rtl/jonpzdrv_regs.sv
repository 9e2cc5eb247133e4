// jonpzdrv serial register interface

module jonpzdrv_regs (
  input  logic       clk,     // 4 MHz system clock
  input  logic       rst_n,   // asynchronous reset, active low
  input  logic       scl,
  input  logic       sda_in,
  output logic       scl_oe,  // open-drain enable: 1 holds SCL low
  output logic       sda_oe,  // open-drain enable: 1 pulls SDA low
  output logic [7:0] code,
  output logic       pd,
  output logic       tpre,
  output logic [1:0] tsel
);

  localparam logic [6:0] DeviceAddress = 7'h49;
  localparam logic [7:0] CodeAddress = 8'h00;
  localparam logic [7:0] ControlAddress = 8'h01;
  localparam logic [7:0] KeyAddress = 8'h0E;
  localparam logic [7:0] TestAddress = 8'h0F;
  localparam logic [7:0] KeyValue = 8'hA5;
  localparam int PrechargeCycles = 400;
  // Eight clocks at 4.4 MHz (1.82 us) cover a 1 us SDA rise to 70% (1.42 us) and 250 ns of setup
  localparam int StretchCycles = 8;
  // The wake-up check looks at three bus samples taken after the clock gate opened
  localparam int WakeCheckCycles = 4;
  // Clocks run after the START flag is released, so that a START whose SDA fall the flag missed
  // reaches the engine first: four clocks later, five with a spike
  localparam int SleepCycles = 5;

  typedef enum logic [2:0] {
    Idle,
    Device,
    Pointer,
    Write,
    Read,
    Halted
  } state_t;

  // START and STOP capture while the clock is stopped
  // A flip-flop clocked by SDA falling samples SCL and then holds itself set, so a START wakes the
  // interface however soon SCL falls after it. A second one clocked by SDA rising flags a STOP. A
  // spike on SDA while SCL is high sets both, so a wake-up with the STOP flag set is never taken for
  // a START. The engine keeps both flags cleared while it runs.
  logic start_flag, stop_flag, start_clear, start_clear_n;

  assign start_clear_n = rst_n && !start_clear;

  always_ff @(negedge sda_in or negedge start_clear_n) begin
    if (!start_clear_n) start_flag <= 1'b0;
    else start_flag <= start_flag || scl;
  end

  always_ff @(posedge sda_in or negedge start_clear_n) begin
    if (!start_clear_n) stop_flag <= 1'b0;
    else stop_flag <= stop_flag || scl;
  end

  // Wake-up synchronizer, the only flip-flops on the free-running clock
  logic wake_meta, wake;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wake_meta <= 1'b0;
      wake <= 1'b0;
    end else begin
      wake_meta <= start_flag || stop_flag;
      wake <= wake_meta;
    end
  end

  // Clock gate
  logic awake, bus_clk;

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK(clk), .GATE(wake || awake), .GCLK(bus_clk)
  );

  // Bus synchronizers and spike filters
  // Each line is sampled on both edges of the clock, 114 ns to 139 ns apart. The rising-edge sample
  // passes two flip-flops, and the falling-edge sample one on the falling edge and one on the rising
  // edge, so each clock brings two synchronized samples, the earlier in bit 0. Every sample is voted
  // with the two before it, the same for SCL and SDA. A spike of up to 50 ns is sampled at most once,
  // so it never wins the vote, and can only move that line's voted edge by one sample.
  logic scl_meta, sda_meta, scl_meta_falling, sda_meta_falling;
  logic [1:0] scl_sample, sda_sample, scl_previous, sda_previous;
  logic [1:0] scl_vote, sda_vote, scl_line, sda_line;

  function automatic logic majority(input logic first, input logic second, input logic third);
    return (first && second) || (first && third) || (second && third);
  endfunction

  assign scl_vote[0] = majority(scl_sample[0], scl_previous[1], scl_previous[0]);
  assign scl_vote[1] = majority(scl_sample[1], scl_sample[0], scl_previous[1]);
  assign sda_vote[0] = majority(sda_sample[0], sda_previous[1], sda_previous[0]);
  assign sda_vote[1] = majority(sda_sample[1], sda_sample[0], sda_previous[1]);

  // Reset the falling-edge samples low, which the kit's falling-edge flip-flop with a reset gives
  // without a clock inverter. One low sample after reset never wins the vote.
  always_ff @(negedge bus_clk or negedge rst_n) begin
    if (!rst_n) begin
      scl_meta_falling <= 1'b0;
      sda_meta_falling <= 1'b0;
    end else begin
      scl_meta_falling <= scl;
      sda_meta_falling <= sda_in;
    end
  end

  // Load every stage from the pins on the first clock after the gate opens again, because the levels
  // held while it was closed are stale and would read as edges, for example SCL held low from the
  // middle of another device's transfer. The engine only takes the START on that clock, so each
  // loaded flip-flop still has a whole period to settle before it is used.
  always_ff @(posedge bus_clk or negedge rst_n) begin
    if (!rst_n) begin
      scl_meta <= 1'b1;
      sda_meta <= 1'b1;
      scl_sample <= 2'b11;
      sda_sample <= 2'b11;
      scl_previous <= 2'b11;
      sda_previous <= 2'b11;
      scl_line <= 2'b11;
      sda_line <= 2'b11;
    end else if (!awake) begin
      scl_meta <= scl;
      sda_meta <= sda_in;
      scl_sample <= {2{scl}};
      sda_sample <= {2{sda_in}};
      scl_previous <= {2{scl}};
      sda_previous <= {2{sda_in}};
      scl_line <= {2{scl}};
      sda_line <= {2{sda_in}};
    end else begin
      scl_meta <= scl;
      sda_meta <= sda_in;
      scl_sample <= {scl_meta_falling, scl_meta};
      sda_sample <= {sda_meta_falling, sda_meta};
      scl_previous <= scl_sample;
      sda_previous <= sda_sample;
      scl_line <= scl_vote;
      sda_line <= sda_vote;
    end
  end

  // Bus events
  // Counting d as the samples from SCL's voted rise to SDA's voted edge, a data bit with 100 ns of
  // setup gives d of 1 or less even with a spike, and a START or STOP with 0.6 us of setup 3 or more.
  // An SDA edge with SCL high for the two samples before it (d of 2 or more) is held for one clock,
  // and counts as a START or STOP only if SCL is still high at the first sample of the next clock, so an
  // SDA change that reaches the target one sample ahead of SCL's fall is never taken for one.
  logic start_pending, stop_pending;
  logic start_edge, stop_edge;
  logic start, stop, scl_rise, scl_fall;

  assign start_edge = (sda_line[1] && !sda_vote[0] && &scl_line && &scl_vote)
                      || (sda_vote[0] && !sda_vote[1] && scl_line[1] && &scl_vote);
  assign stop_edge = (!sda_line[1] && sda_vote[0] && &scl_line && &scl_vote)
                     || (!sda_vote[0] && sda_vote[1] && scl_line[1] && &scl_vote);
  assign start = start_pending && scl_vote[0];
  assign stop = stop_pending && scl_vote[0];
  assign scl_rise = !scl_line[1] && scl_vote[1];
  assign scl_fall = scl_line[1] && !scl_vote[1];

  // Register map decode
  state_t state;
  logic [3:0] bit_count;
  logic [7:0] shift;
  logic [7:0] pointer;
  logic read_mode;
  logic armed, arm_fresh;
  logic bus_busy;
  logic ignoring;
  logic woken_by_stop;
  logic [2:0] sleep_count;
  logic [2:0] wake_count;
  logic [3:0] stretch_count;
  logic [1:0] stretch_seen;
  logic [8:0] precharge_count;
  logic [7:0] read_data;
  logic pointer_mapped;
  logic lines_idle;
  logic quiet;

  always_comb begin
    case (pointer)
      CodeAddress:    read_data = code;
      ControlAddress: read_data = {7'b0, pd};
      TestAddress:    read_data = {6'b0, tsel};
      default:        read_data = 8'h00;
    endcase
  end

  assign pointer_mapped = pointer == CodeAddress || pointer == ControlAddress || pointer == KeyAddress
                          || pointer == TestAddress;

  // Bus idle, or another device addressed, and nothing left to do
  assign lines_idle = scl_meta && scl_meta_falling && &scl_sample && &scl_previous && &scl_line
                      && sda_meta && sda_meta_falling && &sda_sample && &sda_previous && &sda_line;
  assign quiet = state == Idle && !tpre && !sda_oe && !scl_oe && !start_pending && !stop_pending
                 && wake_count == 3'd0 && !wake && (ignoring || (!bus_busy && lines_idle));

  // Byte engine
  // The bit count follows SCL's rising edges in a frame of nine clocks, and each bit is taken when
  // SCL falls, from the SDA vote two or three samples before SCL's voted fall, so that a data change
  // one sample ahead of that fall is not taken. A byte is complete on the falling edge after its
  // eighth bit, so a START or STOP before that edge leaves every register unchanged. From the first
  // address bit that differs from its own, the target ignores the bus until the next START or STOP,
  // and its clock may stop. The register address advances after every data byte written or read. A
  // byte written to an address outside the map is not acknowledged, and KEY and such addresses read
  // 00. Whenever the target changes SDA after SCL falls, it holds SCL low until its own filter has
  // seen the new level, so that SDA is set up before SCL can rise.
  always_ff @(posedge bus_clk or negedge rst_n) begin : engine
    logic drive;
    logic [7:0] received;
    logic end_of_transfer;

    if (!rst_n) begin
      state <= Idle;
      bit_count <= 4'd0;
      shift <= 8'h00;
      pointer <= 8'h00;
      read_mode <= 1'b0;
      armed <= 1'b0;
      arm_fresh <= 1'b0;
      bus_busy <= 1'b0;
      ignoring <= 1'b0;
      woken_by_stop <= 1'b0;
      start_pending <= 1'b0;
      stop_pending <= 1'b0;
      sda_oe <= 1'b0;
      scl_oe <= 1'b0;
      stretch_count <= 4'd0;
      stretch_seen <= 2'b00;
      awake <= 1'b1;
      start_clear <= 1'b1;
      sleep_count <= 3'd0;
      wake_count <= 3'd0;
      code <= 8'h00;
      pd <= 1'b1;
      tpre <= 1'b0;
      tsel <= 2'b00;
      precharge_count <= 9'd0;
    end else if (!awake) begin
      // Take the START that opened the clock gate. The STOP flag has had two clocks to settle since
      // the gate was asked to open, and gets one more before it is used.
      awake <= 1'b1;
      start_clear <= 1'b1;
      sleep_count <= 3'd0;
      wake_count <= 3'(WakeCheckCycles);
      bus_busy <= 1'b1;
      ignoring <= 1'b0;
      woken_by_stop <= stop_flag;
      state <= Device;
      bit_count <= 4'd0;
    end else if (woken_by_stop) begin
      // Drop a wake-up that came with a STOP or a spike on SDA, before any bus event is taken, and
      // let the clock stop again
      woken_by_stop <= 1'b0;
      wake_count <= 3'd0;
      bus_busy <= 1'b0;
      ignoring <= 1'b1;
      state <= Idle;
    end else begin
      // Time the precharge phase
      if (tpre) begin
        if (precharge_count == 9'd0) tpre <= 1'b0;
        else precharge_count <= precharge_count - 9'd1;
      end

      // Release SCL once the filtered SDA has shown the driven level on three clocks in a row, or
      // after StretchCycles clocks where another device holds SDA low
      if (scl_oe) begin
        stretch_count <= stretch_count + 4'd1;
        stretch_seen <= {stretch_seen[0], sda_vote[1] != sda_oe};
        if ((&stretch_seen && sda_vote[1] != sda_oe) || stretch_count == 4'(StretchCycles - 1))
          scl_oe <= 1'b0;
      end

      // Hold SDA edges seen with SCL high
      start_pending <= start_edge;
      stop_pending <= stop_edge;

      // End a transfer at a STOP or a repeated START
      // The arm survives only the end of the transfer that wrote KEY, and only at a byte boundary.
      end_of_transfer = stop || (start && bus_busy && !(state == Device && bit_count == 4'd0));
      if (end_of_transfer) begin
        if (!arm_fresh || bit_count > 4'd1) armed <= 1'b0;
        arm_fresh <= 1'b0;
      end

      if (start) begin
        bus_busy <= 1'b1;
        ignoring <= 1'b0;
        sda_oe <= 1'b0;
        if (state != Halted) begin
          state <= Device;
          bit_count <= 4'd0;
        end
      end else if (stop) begin
        state <= Idle;
        bit_count <= 4'd0;
        bus_busy <= 1'b0;
        ignoring <= 1'b0;
        sda_oe <= 1'b0;
      end else if (state != Idle && state != Halted && scl_rise) begin
        bit_count <= bit_count + 4'd1;
      end else if (state != Idle && state != Halted && scl_fall) begin
        drive = 1'b0;
        received = {shift[6:0], sda_line[0]};
        if (bit_count == 4'd8) begin
          // Finish a byte
          if (state != Read) shift <= received;
          case (state)
            Device: begin
              if (received[7:1] == DeviceAddress) begin
                read_mode <= received[0];
                drive = 1'b1;
                if (received[0]) armed <= 1'b0;
              end else begin
                state <= Idle;
                ignoring <= 1'b1;
                armed <= 1'b0;
              end
            end
            Pointer: begin
              if (received == CodeAddress || received == ControlAddress || received == KeyAddress
                  || received == TestAddress) begin
                pointer <= received;
                drive = 1'b1;
              end else begin
                state <= Halted;
                armed <= 1'b0;
              end
            end
            Write: begin
              armed <= (pointer == KeyAddress) && (received == KeyValue);
              arm_fresh <= (pointer == KeyAddress) && (received == KeyValue);
              if (pointer_mapped) begin
                pointer <= pointer + 8'd1;
                drive = 1'b1;
                case (pointer)
                  CodeAddress:    code <= received;
                  ControlAddress: pd <= received[0];
                  TestAddress: begin
                    if (armed) begin
                      tsel <= received[1:0];
                      tpre <= received[1:0] != 2'b00;
                      precharge_count <= 9'(PrechargeCycles - 1);
                    end
                  end
                  default: ;
                endcase
              end else begin
                state <= Idle;
              end
            end
            default: ;
          endcase
        end else if (bit_count == 4'd9) begin
          // Start the next byte
          bit_count <= 4'd0;
          if ((state == Device && read_mode) || (state == Read && !sda_line[0])) begin
            state <= Read;
            shift <= read_data;
            drive = !read_data[7];
            pointer <= pointer + 8'd1;
          end else if (state == Read) begin
            state <= Idle;
          end else if (state == Device) begin
            state <= Pointer;
          end else if (state == Pointer) begin
            state <= Write;
          end
        end else if (bit_count != 4'd0) begin
          // Take a data bit, or drive the next one
          if (state == Read) begin
            shift <= {shift[6:0], 1'b0};
            drive = !shift[6];
          end else begin
            shift <= received;
          end

          // Leave another device's address at its first bit that differs from the target's
          if (state == Device && received[0] != DeviceAddress[3'(4'd7 - bit_count)]) begin
            state <= Idle;
            ignoring <= 1'b1;
            armed <= 1'b0;
          end
        end else begin
          drive = sda_oe;
        end

        // Stretch the clock while a changed SDA settles
        sda_oe <= drive;
        if (drive != sda_oe) begin
          scl_oe <= 1'b1;
          stretch_count <= 4'd0;
          stretch_seen <= 2'b00;
        end
      end

      // Drop a wake-up that no START followed, and let the clock stop again
      // A START wakes the interface with SDA low or, once SCL has fallen, with SCL low, for at least
      // the 1.9 us that Fast-mode allows before SCL's first rise. A spike on SDA leaves both high.
      if (wake_count != 3'd0) begin
        wake_count <= wake_count - 3'd1;
        if (wake_count == 3'd1 && scl_vote[1] && sda_vote[1] && state == Device && bit_count == 4'd0) begin
          state <= Idle;
          bus_busy <= 1'b0;
          ignoring <= 1'b1;
        end
      end

      // Stop the clock after quiet clocks with the START flag free
      // A START whose SDA fall comes as the flag is released may leave the flag clear or
      // metastable, so the clock runs until the filters would have passed such a START. A START
      // after the gate has closed sets the flag cleanly.
      if (!quiet) begin
        start_clear <= 1'b1;
        sleep_count <= 3'd0;
      end else if (start_clear) begin
        start_clear <= 1'b0;
      end else if (sleep_count != 3'(SleepCycles)) begin
        sleep_count <= sleep_count + 3'd1;
      end else begin
        awake <= 1'b0;
      end
    end
  end

endmodule
