"""The PLL model: SystemVerilog block models around the logic, and the Python that runs them."""
