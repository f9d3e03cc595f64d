* Bench pin capacitance

* Keep every pin off a few femtofarads behind its source, where ngspice stops the run
cclk CLK 0 0.2p
cibias IBIAS 0 1p
crefp VREFP 0 0.2p
crefn VREFN 0 0.2p
cinp INP 0 0.2p
cinn INN 0 0.2p
