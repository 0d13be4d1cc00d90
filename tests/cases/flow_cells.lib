/* cells of the flow's pytest cases */
library (cases) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (dff) {
    area : 49.0;
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        cell_rise (delay_template) {
          index_1 ("0.01, 0.1");
          values ("0.1, 0.2", \
                  "0.3, 0.4");
        }
      }
    }
    pin (CLK) {
      direction : "input";
    }
    pin (D) {
      direction : "input";
    }
    pin (RESET_B) {
      direction : "input";
    }
  }
  cell (buf) {
    pin (X) {
      direction : "output";
      function : "A";
    }
    pin (A) {
      direction : "input";
    }
  }
  cell (inv) {
    pin (Y) {
      direction : "output";
      function : "!A";
    }
    pin (A) {
      direction : "input";
    }
  }
  cell (nand2) {
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
    }
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
  }
}
