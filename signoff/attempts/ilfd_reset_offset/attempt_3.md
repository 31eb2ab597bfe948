# ilfd_reset_offset, attempt 3

The ILFD bank scaled to the VCO's step with the fixed MIM raised; coldstart bench at ss: bands 12 and 15 miss at offset 0, and the slip-free run at 4.0 GHz then fills the bank at tt and ff and reaches code 0 at ss, so it was not kept.
