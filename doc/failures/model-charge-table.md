# Proportional pump's charge table in the model

The model bench measures the proportional pump's charge against pulse width from PFD-driven runs over 5 to 50 ps of error (DR-59). With that table in the model's proportional pump, the model's bandwidth at typical fell to 8.41 MHz while the linear budget gave 9.88 MHz, past the bench's 10 % agreement, and the model bench gave no figures (2026-12-22). The budget takes K from the same DC-scaled currents that the gain count uses, so the two no longer described the same loop.

The table is now measured and printed, and the model keeps one current a code. With the table, model_agreement had read 11.8 % at typical; without it the CI run of 58e5f9f gives 21.1 % over 30 cycles (case charge_table in `signoff/pending`).
