* enabled, starting from the enabled bias
.include buffers.inc
.include bias_nodeset.inc
