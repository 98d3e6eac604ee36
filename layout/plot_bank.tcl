# plot_bank: a picture of the drawn comparator bank for the documents. Run by `make plots` (Magic with a
# display, under a virtual X server, so that the technology's layer styles are loaded) from the project's
# root after `make layout`; it writes build/layout/dibulk_comparator_bank.pnm, which the Makefile turns into
# doc/bank_layout.png. The picture is 1600 pixels wide: the six comparators side by side, left xc5.
cd build/layout
load dibulk_comparator_bank
select top cell
expand
plot pnm dibulk_comparator_bank.pnm 1600
quit -noprompt
