# Device models missing in a deck run beside others

The system bench at ss stopped in its tuning-curve sweep at 42.5 °C with "Unable to find definition of model nmos_lvt", after ngspice had reported every kit model card as of the unknown type bsimcmg_va. The deck itself was correct. The folder's `.spiceinit`, which loads the BSIM-CMG OSDI library, was empty when that ngspice started.

Every deck written by `fenring::spice::write_deck` rewrote the folder's `.spiceinit` in place, by truncating it and writing it again. The benches now start several decks of one folder side by side, so an ngspice that started between the truncation and the write read an empty file and ran without the device models.

`write_init` now leaves the file alone when it already holds the right text, and otherwise writes a twin file and renames it into place, so a reader sees either the old or the new file whole. The test write-init-keeps-file in `tests/spice.test` covers it, and the system bench at ss ran through with the change.
