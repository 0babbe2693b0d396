# parray: subcircuit parameters under ngbehavior=hsa

The first poly arrays computed their leg sizes in .param lines inside the subcircuit. Run by signoff, the balun failed with "Mismatch: 24 formal but 1 actual params". signoff writes each listed cell with the cells it uses, so parray_up was defined twice in one deck, and under ngbehavior=hsa the second definition turned the inner .param lines into formal parameters with no value. Plain runs of the same cells had passed because they defined each subcircuit once.

The arrays now write every size out in the instance lines, and no cell uses an inner .param.
