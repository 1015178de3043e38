Gain bench without a figure under swapped range switches
========================================================

With planted circuit fault 1 (the slow switches on the inverted range signal) the gain bench gave no figure at any corner: the fast-range runs, 500 ns long, saw only two rising edges of fout, because the fast range then runs at the slow range's rate (fault check of ``signoff run signoff/vfc.toml``). A bench that stops gives no failing row, so the fault could not be caught even where gain_ratio is met. The bench now measures the fifth rising edge of each fast-range run and, where there is none, runs that point again for as long as a slow-range point. Without the fault the figures do not change (10.776 at tt). In a patched copy with its core redrawn the ratio reads 0.093 at tt, which fails the row (``signoff sim signoff/vfc.toml gain --corner tt --samples 0``, extracted core).
