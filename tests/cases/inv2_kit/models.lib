* stands in for the model library; the replayed ngspice never reads it
