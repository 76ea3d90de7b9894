# Model compression in the high-linearity range

## Failure
At typical, the model's input 1 dB compression at code 6 is -32.25 dBm in LP and -16.55 dBm in HL (`make model-compression`, from model/params_tt.txt). The transistor chain gives -32.9 and -19.2 dBm (`make compression`). LP agrees within 0.7 dB, but the model puts HL 2.65 dB too high.

## Cause
Each stage of the model limits with a smooth law whose third-order term matches a cubic of the stage's intercept. The mixer's intercept is fitted from two drive levels at its RF port, 10 and 60 mV. In HL the chain compresses with about 87 mV at the mixer, where the conducting switch saturates and clips the IF swing on purpose. That clip is sharper than the fitted law.

## Status
The limit is not fixed. Only conversion gain is a row of the model. Its small-signal and -40 dBm figures agree with the transistors within 1 dB at every corner that CI runs. For HL compression, the transistor record `make compression` is the one to use.
