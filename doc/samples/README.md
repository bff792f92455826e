# Liberty samples

The files under `tt_1p20V_3p30V_25C/` are copies of the libraries that `make lib` writes to `build/lib/tt_1p20V_3p30V_25C/`. `make samples` regenerates them. `signoff run signoff/sg13g2_io.toml` compares them with the freshly built libraries in its rebuilt check, so a sample that no longer matches the characteriser fails sign-off.
