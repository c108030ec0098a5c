whastrip supply path testbench
* ============================================================================
* psrr_nodes.sp         Supply transfer to each node of the signal path
* ============================================================================
.include benches/channel.inc

vstep   ev      0       0

.control
save v(xdut.pre_out) v(xdut.xpost.sum) v(xdut.xpost.vreff) v(xdut.post_out)
alter vdd ac = 1
ac dec 20 1k 100meg

* Transfer from vdd in dB, node by node
meas ac pre_db_1k    find vdb(xdut.pre_out) at=1e3
meas ac pre_db_100k  find vdb(xdut.pre_out) at=1e5
meas ac pre_db_1meg  find vdb(xdut.pre_out) at=1e6
meas ac pre_db_3meg  find vdb(xdut.pre_out) at=3e6
meas ac pre_db_10meg find vdb(xdut.pre_out) at=1e7
meas ac pre_db_30meg find vdb(xdut.pre_out) at=3e7

meas ac sum_db_1k    find vdb(xdut.xpost.sum) at=1e3
meas ac sum_db_100k  find vdb(xdut.xpost.sum) at=1e5
meas ac sum_db_1meg  find vdb(xdut.xpost.sum) at=1e6
meas ac sum_db_3meg  find vdb(xdut.xpost.sum) at=3e6
meas ac sum_db_10meg find vdb(xdut.xpost.sum) at=1e7
meas ac sum_db_30meg find vdb(xdut.xpost.sum) at=3e7

meas ac vreff_db_1k    find vdb(xdut.xpost.vreff) at=1e3
meas ac vreff_db_100k  find vdb(xdut.xpost.vreff) at=1e5
meas ac vreff_db_1meg  find vdb(xdut.xpost.vreff) at=1e6
meas ac vreff_db_3meg  find vdb(xdut.xpost.vreff) at=3e6
meas ac vreff_db_10meg find vdb(xdut.xpost.vreff) at=1e7
meas ac vreff_db_30meg find vdb(xdut.xpost.vreff) at=3e7

meas ac out_db_1k    find vdb(xdut.post_out) at=1e3
meas ac out_db_100k  find vdb(xdut.post_out) at=1e5
meas ac out_db_1meg  find vdb(xdut.post_out) at=1e6
meas ac out_db_3meg  find vdb(xdut.post_out) at=3e6
meas ac out_db_10meg find vdb(xdut.post_out) at=1e7
meas ac out_db_30meg find vdb(xdut.post_out) at=3e7
.endc
.end
