`before.txt` and `after.txt` are cut from the run.log of mc sample 1 at tt_vmin on the extracted layout of commit bae3d60, run by the mc deck of commit aae1c78 (with `option noopiter`) and by the deck of commit df63910. Only the figures of the first Ib step are kept.
