# int1_cap: plate stubs stopped short of their buses

In the first drawing of the C1 plates, every Metal5 stub ended at the near edge of its Metal4 bus, while the Via4 cuts were placed around the middle of the bus, so no cut lay under the stub. Magic found the eight plates on 16 floating nets and LVS failed. The stubs now run to the far edge of their bus, and the leaf matches its schematic.
