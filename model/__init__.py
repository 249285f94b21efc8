"""Link model and waveform measurements of the tamseg lane."""
