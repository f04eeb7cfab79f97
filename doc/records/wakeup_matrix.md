# Wake-up matrix

These rows hold the wake-up figures from the wakeup bench of the signoff run
on the extracted core of 2026-12-24, in high gain after a full off period.
The wake-up matrix record, which covers both modes and the short off period
at every corner, will replace this file. `make params` takes each corner's
worst `wakeup_us` as the model's `wake_s`.

| corner | mode | off | wakeup_us | gain_error_db |
|---|---|---|---|---|
| tt | high | full | 0.30 | 0.063 |
| ss_hot | high | full | 0.557 | 0.076 |
| ss_cold | high | full | 0.38 | 0.069 |
| ff_cold | high | full | 0.30 | 0.054 |
