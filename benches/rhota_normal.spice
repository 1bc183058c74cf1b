* RHOTA normal mode inputs

* Stored code 0, test mode off, clock stopped
rclk CLK 0 10k
rtest TEST 0 10k
rtrim4 TRIM4 0 10k
rtrim3 TRIM3 0 10k
rtrim2 TRIM2 0 10k
rtrim1 TRIM1 0 10k
rtrim0 TRIM0 0 10k
