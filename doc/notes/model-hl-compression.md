# Model compression in the high-linearity range

## Failure
At typical, the model's input 1 dB compression at code 6 is -33.75 dBm in LP and -17.50 dBm in HL (`make model-compression`, from model/params_tt.txt). The transistor chain gives -32.9 and -19.2 dBm (`make compression`). LP lies 0.85 dB low, and HL 1.7 dB high.

## Cause
Each stage of the model limits with a smooth law whose third-order term matches a cubic of the stage's intercept. The mixer's intercept is fitted from two drive levels, the chain's level at -40 dBm and 8 dB more. In HL the chain compresses where the conducting switch saturates and clips the IF swing on purpose, which is sharper than the fitted law.

## Status
Not fixed. Only conversion gain is a row of the model, and its -40 dBm figure agrees with the chain at the corners of the model bench (model-block-split). For compression, the transistor record `make compression` stands.
